// Feed-forward code for ffdac, launched with the ratio word.
module ff_code #(
    parameter logic [5:0] PUSH_CODE = 6'd32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        busy,
    input  logic        rising,
    input  logic [4:0]  n_integer,    // integer part of the ramp accumulator
    input  logic [10:0] rate,         // rate latched at go, bits 18 to 8
    input  logic [11:0] gain,         // FF_GAIN of the current band
    input  logic        push,         // calibration, PUSH_CODE with push_sign
    input  logic        push_sign,
    output logic [5:0]  code,
    output logic        sign,         // high sources into vctrl, for a falling ramp
    output logic        enable
);

  // A typical gain near 650 gives about 10 codes at N = 16 on the 20 MHz/us ramp,
  // so the gain resolves 0.2% and the span scale can still raise it five times.
  // The code is rounded, not truncated, because one code is 4 to 8% of the ramp's charge.
  localparam int SHIFT = 21;

  logic [4:0]  n_delay [2];
  logic [1:0]  busy_delay;
  logic [8:0]  inverse_power;
  logic [32:0] product;
  logic [11:0] scaled;

  // 2^12 / N^1.5, rounded. One code follows the main pump, so the need in codes
  // falls about as N^-1.5 along a band and N^-2 would starve the top of the ramp.
  always_comb begin
    case (n_delay[1])
      5'd7:    inverse_power = 9'd221;
      5'd8:    inverse_power = 9'd181;
      5'd9:    inverse_power = 9'd152;
      5'd10:   inverse_power = 9'd130;
      5'd11:   inverse_power = 9'd112;
      5'd12:   inverse_power = 9'd99;
      5'd13:   inverse_power = 9'd87;
      5'd14:   inverse_power = 9'd78;
      5'd15:   inverse_power = 9'd71;
      5'd16:   inverse_power = 9'd64;
      5'd17:   inverse_power = 9'd58;
      default: inverse_power = 9'd0;
    endcase
  end

  assign product = 33'(gain) * 33'(inverse_power) * 33'(rate) + (33'(1) << (SHIFT - 1));
  assign scaled  = 12'(product >> SHIFT);

  // ALIGNMENT WITH THE RATIO WORD
  // The integer part and busy take the same two rising edges and falling-edge
  // launch as the ratio word, so the code moves at the divider's integer crossing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_delay[0] <= 5'd16;
      n_delay[1] <= 5'd16;
      busy_delay <= '0;
    end else begin
      n_delay[0] <= n_integer;
      n_delay[1] <= n_delay[0];
      busy_delay <= {busy_delay[0], busy};
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= '0;
      sign   <= 1'b0;
      enable <= 1'b0;
    end else begin
      enable <= busy_delay[1] || push;
      sign   <= push ? push_sign : !rising;
      code   <= push ? PUSH_CODE : !busy_delay[1] ? 6'd0 : scaled > 12'd63 ? 6'd63 : scaled[5:0];
    end
  end

endmodule
