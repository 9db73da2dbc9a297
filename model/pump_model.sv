// Main and second charge pump, positive current into the node.
`timescale 1ns/1fs

module pump_model
  import pll_model_pkg::*;
(
    input  logic up,
    input  logic dn,
    input  real  vctrl,
    input  real  vbp,
    output real  i_main,     // into vctrl
    output real  i_second    // into vbp
);

  int violations = 0;

  // Up must speed the ring, and the ring speeds up as its control falls, so
  // up draws charge out of both nodes.
  always @* begin
    i_main   = I_MAIN * (real'(dn) - real'(up));
    i_second = I_SECOND * (real'(dn) - real'(up));
  end

  // COMPLIANCE
  always @(posedge up or posedge dn) begin
    if (vctrl < V_PUMP_LOW || vctrl > V_PUMP_HIGH || vbp < V_PUMP_LOW || vbp > V_PUMP_HIGH) begin
      violations++;
      $error("pump out of compliance, vctrl %.3f V, vbp %.3f V at %.3f us", vctrl, vbp, $realtime * 1.0e-3);
    end
  end

endmodule
