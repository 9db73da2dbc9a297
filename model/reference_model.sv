// Reference clock with an optional start offset.
`timescale 1ns/1fs

module reference_model
  import pll_model_pkg::*;
#(
    parameter real START = 10.0e-9
) (
    output logic clk
);

  initial begin
    clk = 1'b0;
    #(seconds_to_ns(START));
    forever begin
      clk = 1'b1;
      #(seconds_to_ns(0.5 / FREF));
      clk = 1'b0;
      #(seconds_to_ns(0.5 / FREF));
    end
  end

endmodule
