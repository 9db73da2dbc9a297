// Ramp feed-forward current into C1 that carries the charge a linear ramp needs.
`timescale 1ns/1fs

module ffdac_model
  import pll_model_pkg::*;
(
    input  logic        enable,
    input  logic        rising,
    input  logic [23:0] rate,       // 2^-24 of N per reference cycle
    input  logic [1:0]  band,
    output real         i_ff        // into vctrl
);

  real slope;    // Hz/s

  always @* begin
    slope = real'(rate) / 16777216.0 * FREF * FREF;
    if (!enable)
      i_ff = 0.0;
    else if (rising)
      i_ff = -C1 * slope / band_gain(band);
    else
      i_ff = C1 * slope / band_gain(band);
  end

endmodule
