// Loop parameters in one place, provisional until the block benches supply fitted values.
`timescale 1ns/1fs

package pll_model_pkg;

  // REFERENCE
  localparam real FREF = 50.0e6;

  // DETECTOR
  localparam real PFD_RESET_DELAY = 150.0e-12;

  // PUMPS AND FILTER
  localparam real I_MAIN = 10.0e-6;
  localparam real I_SECOND = 81.3e-6;
  localparam real R_BIAS = 1.5e3;           // 1/gm of the bias output stage
  localparam real C1 = 60.0e-12;
  localparam real C2 = 14.15e-12;           // pole 5x the closed-loop bandwidth
  localparam real V_PUMP_LOW = 0.25;        // compliance of both pumps
  localparam real V_PUMP_HIGH = 1.35;

  // OSCILLATOR
  localparam real V_WINDOW_LOW = 0.40;
  localparam real V_WINDOW_HIGH = 1.00;
  localparam real V_WINDOW_MID = 0.70;
  localparam int  GLIDE_BAND = 0;
  localparam real F_MID_BAND0 = 800.0e6;
  localparam real F_MID_BAND1 = 640.0e6;
  localparam real F_MID_BAND2 = 520.0e6;
  localparam real F_MID_BAND3 = 420.0e6;
  localparam real KVCO_BAND0 = 900.0e6;     // Hz/V, frequency rises as vbp falls
  localparam real KVCO_BAND1 = 720.0e6;
  localparam real KVCO_BAND2 = 585.0e6;
  localparam real KVCO_BAND3 = 470.0e6;

  // DIVIDER
  localparam real F_DIVIDER_MAX = 2.0e9;

  // INTEGRATION
  localparam real TIME_STEP = 50.0e-12;

  function automatic real band_centre(input logic [1:0] band);
    case (band)
      2'd0:    return F_MID_BAND0;
      2'd1:    return F_MID_BAND1;
      2'd2:    return F_MID_BAND2;
      default: return F_MID_BAND3;
    endcase
  endfunction

  function automatic real band_gain(input logic [1:0] band);
    case (band)
      2'd0:    return KVCO_BAND0;
      2'd1:    return KVCO_BAND1;
      2'd2:    return KVCO_BAND2;
      default: return KVCO_BAND3;
    endcase
  endfunction

  function automatic real seconds_to_ns(input real seconds);
    return seconds * 1.0e9;
  endfunction

endpackage
