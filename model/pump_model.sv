// Main and second charge pump mirrored from the replica tail, positive current into the node.
`timescale 1ns/1fs

module pump_model
  import pll_model_pkg::*;
(
    input  logic up,
    input  logic dn,
    input  logic hold,
    input  real  vctrl,
    input  real  vbp,
    output real  i_main,     // into vctrl
    output real  i_second    // into vbp
);

  real i_pump, i_offset;
  int  violations = 0;

  initial begin
    i_main = 0.0;
    i_second = 0.0;
  end

  // Up must speed the ring, and the ring speeds up as its control falls, so
  // up draws charge out of both nodes. The net charge at zero phase error is
  // spread evenly over the reference cycle.
  always @(up or dn or hold) begin
    if (params_loaded) begin
      i_pump   = main_pump(vctrl);
      i_offset = hold ? 0.0 : pump_net_charge * fref;
      i_main   = i_pump * (real'(dn) - real'(up)) + i_offset;
      i_second = pump_second_ratio * i_pump * (real'(dn) - real'(up));
    end
  end

  // COMPLIANCE
  always @(posedge up or posedge dn) begin
    if (vctrl < V_PUMP_LOW || vctrl > V_PUMP_HIGH || vbp < V_PUMP_LOW || vbp > V_PUMP_HIGH) begin
      violations++;
      $error("pump out of compliance, vctrl %.3f V, vbp %.3f V at %.3f us", vctrl, vbp, $realtime * 1.0e-3);
    end
  end

endmodule
