// Ring oscillator through the fitted band curves, with the bias node acting at a fraction of the control's gain.
`timescale 1ns/1fs

module vco_model
  import pll_model_pkg::*;
(
    input  real        vctrl,
    input  real        vbp,
    input  logic [1:0] band,
    input  real        start,     // ns, held still until then when later than one step
    output logic       clk,
    output real        freq
);

  real        last_vctrl, last_vbp;
  logic [1:0] last_band;

  // PHASE INTEGRATION
  // The frequency is taken at each transition and held for the half period
  // that follows, under 3 ns in every band and far shorter than any loop time
  // constant.
  initial begin
    clk = 1'b0;
    freq = 0.0;
    wait (params_loaded);
    #(seconds_to_ns(TIME_STEP));
    if (start > $realtime) #(start - $realtime);
    freq = ring_frequency(int'(band), vctrl, vbp);
    forever begin
      if (vctrl != last_vctrl || vbp != last_vbp || band != last_band) begin
        freq = ring_frequency(int'(band), vctrl, vbp);
        last_vctrl = vctrl;
        last_vbp = vbp;
        last_band = band;
      end
      if (freq < 10.0e6) $fatal(1, "VCO stalled at %.3g Hz, vctrl %.3f V, vbp %.3f V", freq, vctrl, vbp);
      #(seconds_to_ns(0.5 / freq));
      clk = ~clk;
    end
  end

endmodule
