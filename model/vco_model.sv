// Ring oscillator with a linear gain around each band's centre at the window mid.
`timescale 1ns/1fs

module vco_model
  import pll_model_pkg::*;
(
    input  real        vbp,
    input  logic [1:0] band,
    output logic       clk,
    output real        freq
);

  real remaining;    // VCO cycles to the next transition

  function automatic real frequency(input real control, input logic [1:0] select);
    return band_centre(select) - band_gain(select) * (control - V_WINDOW_MID);
  endfunction

  // PHASE INTEGRATION
  // The frequency is held over each step of at most TIME_STEP, and a
  // transition that falls inside a step is placed at its exact instant.
  initial begin
    clk = 1'b0;
    remaining = 0.5;
    #(seconds_to_ns(TIME_STEP));
    forever begin
      freq = frequency(vbp, band);
      if (freq < 10.0e6) $fatal(1, "VCO stalled at %.3g Hz, vbp %.3f V", freq, vbp);
      if (remaining <= freq * TIME_STEP) begin
        #(seconds_to_ns(remaining / freq));
        clk = ~clk;
        remaining = 0.5;
      end else begin
        #(seconds_to_ns(TIME_STEP));
        remaining -= freq * TIME_STEP;
      end
    end
  end

endmodule
