// Feed-forward code for ffdac, launched with the ratio word and dithered to its exact mean.
module ff_code #(
    parameter logic [5:0] PUSH_CODE = 6'd32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        busy,
    input  logic        rising,
    input  logic [4:0]  n_integer,         // integer part of the ramp accumulator
    input  logic [7:0]  n_fraction,        // bits 23 to 16 of the ramp accumulator
    input  logic [10:0] rate,              // rate latched at go, bits 18 to 8
    input  logic [11:0] gain,              // FF_GAIN of the current band
    input  logic        push,              // calibration, PUSH_CODE with push_sign
    input  logic        push_sign,
    output logic [5:0]  code,
    output logic        sign,              // high sources into vctrl, for a falling ramp
    output logic        enable
);

  // A typical gain near 650 gives about 10.4 codes at N = 16 on the 20 MHz/us ramp,
  // so the gain resolves 0.2% and the span scale can still raise it five times.
  localparam int SHIFT = 21;
  localparam logic [13:0] CODE_LIMIT = {6'd63, 8'd0};

  logic [4:0]  n_delay [2];
  logic [7:0]  fraction_delay [2];
  logic [1:0]  busy_delay;
  logic [8:0]  power_low, power_high;
  logic [16:0] inverse_power;
  logic [38:0] product;
  logic [17:0] scaled;
  logic [13:0] wanted;            // code with 8 fraction bits, clipped at 63
  logic [8:0]  residue_sum;
  logic [7:0]  residue;

  // 2^12 / N^1.5, rounded. One code follows the main pump, so the need in codes
  // falls about as N^-1.5 along a band and N^-2 would starve the top of the ramp.
  function automatic logic [8:0] power_table(input logic [4:0] n);
    case (n)
      5'd7:    return 9'd221;
      5'd8:    return 9'd181;
      5'd9:    return 9'd152;
      5'd10:   return 9'd130;
      5'd11:   return 9'd112;
      5'd12:   return 9'd99;
      5'd13:   return 9'd87;
      5'd14:   return 9'd78;
      5'd15:   return 9'd71;
      5'd16:   return 9'd64;
      5'd17:   return 9'd58;
      default: return 9'd0;
    endcase
  endfunction

  // TABLE BETWEEN INTEGERS
  // Linear between N and N + 1, so the code follows the ramp inside each
  // integer step instead of stepping at the crossing.
  assign power_low     = power_table(n_delay[1]);
  assign power_high    = power_table(n_delay[1] + 5'd1);
  assign inverse_power = 17'({power_low, 8'd0}) - 17'(fraction_delay[1]) * 17'(power_low - power_high);

  assign product = 39'(gain) * 39'(inverse_power) * 39'(rate);
  assign scaled  = 18'(product >> SHIFT);
  assign wanted  = scaled > 18'(CODE_LIMIT) ? CODE_LIMIT : scaled[13:0];

  // FIRST-ORDER DITHER
  // The fraction of the code accumulates each reference cycle and its carry
  // adds one code, so the mean current is the exact product.
  assign residue_sum = {1'b0, residue} + {1'b0, wanted[7:0]};

  // ALIGNMENT WITH THE RATIO WORD
  // The accumulator value and busy take the same two rising edges and falling-edge
  // launch as the ratio word, so the code moves with the divider's mean ratio.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_delay[0]        <= 5'd16;
      n_delay[1]        <= 5'd16;
      fraction_delay[0] <= '0;
      fraction_delay[1] <= '0;
      busy_delay        <= '0;
    end else begin
      n_delay[0]        <= n_integer;
      n_delay[1]        <= n_delay[0];
      fraction_delay[0] <= n_fraction;
      fraction_delay[1] <= fraction_delay[0];
      busy_delay        <= {busy_delay[0], busy};
    end
  end

  // The residue starts every ramp at one half, so the running charge error
  // stays within half a code either side.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code    <= '0;
      sign    <= 1'b0;
      enable  <= 1'b0;
      residue <= 8'h80;
    end else begin
      enable <= busy_delay[1] || push;
      sign   <= push ? push_sign : !rising;
      if (push) begin
        code    <= PUSH_CODE;
        residue <= 8'h80;
      end else if (!busy_delay[1]) begin
        code    <= '0;
        residue <= 8'h80;
      end else begin
        code    <= wanted[13:8] + 6'(residue_sum[8]);
        residue <= residue_sum[7:0];
      end
    end
  end

endmodule
