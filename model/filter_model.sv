// Self-biased loop filter with C1 on vctrl and the bias output resistance feeding C2 on vbp.
`timescale 1ns/1fs

module filter_model
  import pll_model_pkg::*;
(
    input  real  i_main,
    input  real  i_second,
    input  real  i_ff,
    input  logic force_on,     // ctrlforce holds vctrl at a ladder tap
    input  logic [1:0] tap,
    input  logic closed,       // loop closed, vctrl must stay in the window
    input  bit   preset,       // start from vctrl_start instead of mid window
    input  real  vctrl_start,
    output real  vctrl,
    output real  vbp,
    output logic moving        // some node still changes, so the oscillator must step finely
);

  real t_last;        // ns
  real i_c1, i_c2;    // held since t_last
  int  violations = 0;
  bit  outside = 1'b0;

  function automatic real tap_voltage(input logic [1:0] select);
    case (select)
      2'b00:   return window_low;
      2'b01:   return window_mid;
      2'b10:   return window_high;
      default: return window_mid;
    endcase
  endfunction

  // EXACT STEP FOR CONSTANT CURRENTS
  // vctrl ramps at i_c1/C1 and vbp relaxes with Rb*C2 towards vctrl plus the
  // second pump's drop across Rb, so both follow in closed form. Rb is taken
  // at the start of each step.
  function real decay(input real x);
    if (x > 0.05) return $exp(-x);
    return 1.0 - x * (1.0 - x * (0.5 - x / 6.0));
  endfunction

  task advance();
    real now, dt, resistance, tau, slope, target;
    now = $realtime;
    dt = (now - t_last) * 1.0e-9;
    if (dt > 0.0 && !force_on) begin
      resistance = bias_resistance(vctrl);
      tau        = resistance * c2;
      slope      = i_c1 / c1;
      target     = vctrl - slope * tau + i_c2 * resistance;
      vbp        = target + slope * dt + (vbp - target) * decay(dt / tau);
      vctrl      = vctrl + slope * dt;
    end
    t_last = now;
    moving = !force_on && (i_c1 != 0.0 || i_c2 != 0.0 || (vbp - vctrl) * (vbp - vctrl) > 1.0e-12);
  endtask

  // LADDER PRESET
  always @(force_on or tap) begin
    if (force_on && params_loaded) begin
      advance();
      vctrl = tap_voltage(tap);
      vbp   = vctrl;
      advance();
    end
  end

  initial begin
    vctrl  = 0.0;
    vbp    = 0.0;
    i_c1   = 0.0;
    i_c2   = 0.0;
    t_last = 0.0;
    moving = 1'b0;
    wait (params_loaded);
    vctrl = preset ? vctrl_start : window_mid;
    vbp   = vctrl;
    forever begin
      if (!moving) @(posedge moving);
      #(seconds_to_ns(TIME_STEP));
      advance();
    end
  end

  always @(i_main or i_second or i_ff) begin
    advance();
    i_c1 = i_main + i_ff;
    i_c2 = i_second;
    moving = !force_on && (i_c1 != 0.0 || i_c2 != 0.0 || (vbp - vctrl) * (vbp - vctrl) > 1.0e-12);
  end

  // DISTURBANCE
  // A step on both nodes, as a supply or substrate event would give, for
  // testbenches that force loss of lock.
  task automatic disturb(input real step);
    advance();
    vctrl += step;
    vbp += step;
    advance();
  endtask

  // CONTROL WINDOW
  always @(vctrl or closed) begin
    if (closed && params_loaded && (vctrl < window_low || vctrl > window_high)) begin
      if (!outside) begin
        violations++;
        $error("vctrl %.4f V outside the control window at %.3f us", vctrl, $realtime * 1.0e-3);
      end
      outside = 1'b1;
    end else begin
      outside = 1'b0;
    end
  end

endmodule
