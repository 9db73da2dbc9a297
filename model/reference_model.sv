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
    wait (params_loaded);
    #(seconds_to_ns(START) - $realtime);
    forever begin
      clk = 1'b1;
      #(seconds_to_ns(0.5 / fref));
      clk = 1'b0;
      #(seconds_to_ns(0.5 / fref));
    end
  end

endmodule
