// Second-order MASH 1-1 modulator that turns the fractional divider ratio into a -1 to +2 integer stream.
module mash11 #(
    parameter int WIDTH = 24
) (
    input  logic                    clk,
    input  logic                    rst_n,    // released synchronously by the parent
    input  logic                    freeze,
    input  logic [WIDTH-1:0]        frac,
    output logic signed [2:0]       mod_out   // two reference cycles behind frac
);

  logic [WIDTH-1:0] acc1, acc2;
  logic             carry1_d, carry2_d;
  logic [WIDTH:0]   sum1, sum2;

  // FIRST AND SECOND STAGE
  // The second stage takes the registered residue of the first, so the first
  // stage's carry is delayed by one cycle to line up with the difference of the second.
  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};

  // NOISE CANCELLATION AND OUTPUT REGISTER
  // Freeze clears the residues as well as the output, because a frozen input
  // of zero with a live second stage would keep toggling the ratio.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1     <= '0;
      acc2     <= '0;
      carry1_d <= 1'b0;
      carry2_d <= 1'b0;
      mod_out  <= '0;
    end else if (freeze) begin
      acc1     <= '0;
      acc2     <= '0;
      carry1_d <= 1'b0;
      carry2_d <= 1'b0;
      mod_out  <= '0;
    end else begin
      acc1     <= sum1[WIDTH-1:0];
      acc2     <= sum2[WIDTH-1:0];
      carry1_d <= sum1[WIDTH];
      carry2_d <= sum2[WIDTH];
      mod_out  <= $signed({2'b00, carry1_d}) + $signed({2'b00, sum2[WIDTH]}) - $signed({2'b00, carry2_d});
    end
  end

endmodule
