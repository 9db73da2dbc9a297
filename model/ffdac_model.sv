// Ramp feed-forward current DAC mirrored from the main pump, into or out of vctrl.
`timescale 1ns/1fs

module ffdac_model
  import pll_model_pkg::*;
(
    input  logic [5:0] code,
    input  logic       sign,       // high sources into vctrl for a positive unit
    input  logic       enable,
    input  real        vctrl,
    output real        i_ff        // into vctrl
);

  initial i_ff = 0.0;

  // The unit follows the main pump as vctrl moves, which a calibration push at one code relies on.
  // Its sign is the fit's, positive where the circuit sources with sign high.
  always @(code or sign or enable or vctrl) begin
    if (!enable || !params_loaded)
      i_ff = 0.0;
    else if (sign)
      i_ff = real'(code) * ffdac_unit_ratio * main_pump(vctrl);
    else
      i_ff = -real'(code) * ffdac_unit_ratio * main_pump(vctrl);
  end

endmodule
