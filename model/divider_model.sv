// Multi-modulus divider that counts VCO edges and retimes its ratio word on its own output.
`timescale 1ns/1fs

module divider_model
  import pll_model_pkg::*;
#(
    parameter int START_RATIO = 16
) (
    input  logic       clk,
    input  logic [4:0] ratio,
    output logic       div
);

  int  count = 0;
  int  modulus = START_RATIO;
  real t_last = -1.0;
  int  violations = 0;

  initial div = 1'b0;

  always @(posedge clk) begin
    if (t_last >= 0.0 && ($realtime - t_last) * 1.0e-9 < 1.0 / F_DIVIDER_MAX) begin
      violations++;
      $error("divider input period %.3f ns under its limit at %.3f us", $realtime - t_last, $realtime * 1.0e-3);
    end
    t_last = $realtime;

    count++;
    if (count == modulus) begin
      count = 0;
      div = 1'b1;
      if ($isunknown(ratio) || ratio < 5'd4) begin
        violations++;
        $error("ratio word %b outside the divider range at %.3f us", ratio, $realtime * 1.0e-3);
        modulus = 4;
      end else begin
        modulus = int'(ratio);
      end
    end else if (count == modulus / 2) begin
      div = 1'b0;
    end
  end

endmodule
