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

  localparam int SPAN = 16;    // input periods averaged by the speed check

  int  count = 0;
  int  modulus = START_RATIO;
  int  edges = 0;
  real t_span = -1.0;
  real now;
  int  violations = 0;

  initial div = 1'b0;

  // INPUT SPEED
  // Checked as the mean over SPAN input periods, to keep the time lookups out
  // of every edge.
  always @(posedge clk) begin
    edges++;
    if (edges == SPAN) begin
      edges = 0;
      now = $realtime;
      if (t_span >= 0.0 && (now - t_span) * 1.0e-9 < real'(SPAN) / div_fmax) begin
        violations++;
        $error("divider input period %.3f ns under its limit at %.3f us", (now - t_span) / real'(SPAN), now * 1.0e-3);
      end
      t_span = now;
    end
  end

  // COUNT AND RETIMED RATIO
  always @(posedge clk) begin
    count++;
    if (count == modulus) begin
      count = 0;
      div <= #(seconds_to_ns(div_delay)) 1'b1;
      if ($isunknown(ratio) || ratio < 5'd4) begin
        violations++;
        $error("ratio word %b outside the divider range at %.3f us", ratio, $realtime * 1.0e-3);
        modulus = 4;
      end else begin
        modulus = int'(ratio);
      end
    end else if (count == modulus / 2) begin
      div <= #(seconds_to_ns(div_delay)) 1'b0;
    end
  end

endmodule
