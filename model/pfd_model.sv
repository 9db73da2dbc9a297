// Tristate phase-frequency detector with a delay in its reset path and a hold input.
`timescale 1ns/1fs

module pfd_model
  import pll_model_pkg::*;
(
    input  logic ref_clk,
    input  logic div_clk,
    input  logic hold,
    output logic up,
    output logic dn
);

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clk) if (!hold) up = 1'b1;
  always @(posedge div_clk) if (!hold) dn = 1'b1;

  // RESET PATH
  // An edge that arrives while the reset is still travelling is lost, as in
  // the flip-flop circuit.
  always @(posedge (up && dn)) begin
    #(seconds_to_ns(PFD_RESET_DELAY));
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge hold) begin
    up = 1'b0;
    dn = 1'b0;
  end

endmodule
