// Self-biased loop filter with C1 on vctrl and the bias output resistance feeding C2 on vbp.
`timescale 1ns/1fs

module filter_model
  import pll_model_pkg::*;
(
    input  real i_main,
    input  real i_second,
    input  real i_ff,
    output real vctrl,
    output real vbp
);

  real t_last;        // ns
  real i_c1, i_c2;    // held since t_last
  int  violations = 0;
  bit  outside = 1'b0;

  // EXACT STEP FOR CONSTANT CURRENTS
  // vctrl ramps at i_c1/C1 and vbp relaxes with R_BIAS*C2 towards vctrl plus
  // the second pump's drop across R_BIAS, so both follow in closed form.
  task automatic advance();
    real dt, tau, slope, target;
    dt = ($realtime - t_last) * 1.0e-9;
    if (dt > 0.0) begin
      tau    = R_BIAS * C2;
      slope  = i_c1 / C1;
      target = vctrl - slope * tau + i_c2 * R_BIAS;
      vbp    = target + slope * dt + (vbp - target) * $exp(-dt / tau);
      vctrl  = vctrl + slope * dt;
    end
    t_last = $realtime;
  endtask

  task automatic preset(input real voltage);
    advance();
    vctrl = voltage;
    vbp   = voltage;
  endtask

  initial begin
    vctrl  = V_WINDOW_MID;
    vbp    = V_WINDOW_MID;
    i_c1   = 0.0;
    i_c2   = 0.0;
    t_last = 0.0;
  end

  always @(i_main or i_second or i_ff) begin
    advance();
    i_c1 = i_main + i_ff;
    i_c2 = i_second;
  end

  always #(seconds_to_ns(TIME_STEP)) advance();

  // CONTROL WINDOW
  always @(vctrl) begin
    if (vctrl < V_WINDOW_LOW || vctrl > V_WINDOW_HIGH) begin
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
