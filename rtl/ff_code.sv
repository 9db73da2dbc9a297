// Feed-forward code for ffdac, launched with the ratio word.
module ff_code (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        busy,
    input  logic        rising,
    input  logic [4:0]  n_integer,    // integer part of the ramp accumulator
    input  logic [10:0] rate,         // rate latched at go, bits 18 to 8
    input  logic [11:0] gain,         // FF_GAIN of the current band
    output logic [5:0]  code,
    output logic        sign,         // high sources into vctrl, for a falling ramp
    output logic        enable
);

  localparam int SHIFT = 24;

  logic [4:0]  n_delay [2];
  logic [1:0]  busy_delay;
  logic [8:0]  inverse_square;
  logic [31:0] product;
  logic [7:0]  scaled;

  // 2^14 / N^2, rounded
  always_comb begin
    case (n_delay[1])
      5'd7:    inverse_square = 9'd334;
      5'd8:    inverse_square = 9'd256;
      5'd9:    inverse_square = 9'd202;
      5'd10:   inverse_square = 9'd164;
      5'd11:   inverse_square = 9'd135;
      5'd12:   inverse_square = 9'd114;
      5'd13:   inverse_square = 9'd97;
      5'd14:   inverse_square = 9'd84;
      5'd15:   inverse_square = 9'd73;
      5'd16:   inverse_square = 9'd64;
      5'd17:   inverse_square = 9'd57;
      default: inverse_square = 9'd0;
    endcase
  end

  assign product = gain * inverse_square * rate;
  assign scaled  = 8'(product >> SHIFT);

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
      enable <= busy_delay[1];
      sign   <= !rising;
      code   <= !busy_delay[1] ? 6'd0 : scaled > 8'd63 ? 6'd63 : scaled[5:0];
    end
  end

endmodule
