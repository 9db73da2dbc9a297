// Real-number model of pll_core with its ports, built from the fitted block models.
`timescale 1ns/1fs

module pll_core_model
  import pll_model_pkg::*;
(
    input  logic \ref ,
    input  logic ratio4, ratio3, ratio2, ratio1, ratio0,
    input  logic b1, b0,
    input  logic hold,
    input  logic \force ,
    input  logic sel1, sel0,
    input  logic ffcode5, ffcode4, ffcode3, ffcode2, ffcode1, ffcode0,
    input  logic ffsign,
    input  logic ffen,
    input  logic out_en,
    input  logic rst_n,
    output logic clk_out,
    output logic div,
    output logic wide,
    input  real  vdd,
    input  real  vss
);

  logic       clk;
  logic       up, dn, moving;
  real        i_main, i_second, i_ff, vctrl, vbp, freq;
  string      path;
  logic       held = 1'b0;      // detector held by the start plusargs
  logic       hold_in, force_in;
  real        vctrl_start, hold_release, div_first;   // V, s, s
  real        vco_start = 0.0;  // ns, 0 starts the ring at once
  bit         preset = 1'b0;

  // PARAMETERS
  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file given (+params=FILE)");
    read_start();
    load_params(path);
    #1;
    if (vdd - vss < vdd_fitted() - 1.0e-3 || vdd - vss > vdd_fitted() + 1.0e-3)
      $fatal(1, "supply %.3f V is not the %.3f V of the %s fit", vdd - vss, vdd_fitted(), corner);
  end

  function automatic real vdd_fitted();
    return pll_model_pkg::vdd;
  endfunction

  // START FROM A GIVEN STATE
  // With +vctrl_start=V +hold_release=S +div_first=S the core starts as the transistor
  // closed run does: vctrl and vbp preset to V, the ladder off, the detector held until S
  // whatever the ports say, and the ring started so that the first divider edge falls at
  // div_first. Without them it starts from mid window as before.
  task automatic read_start();
    int given;
    given = $value$plusargs("vctrl_start=%f", vctrl_start)
          + $value$plusargs("hold_release=%f", hold_release)
          + $value$plusargs("div_first=%f", div_first);
    if (given != 0 && given != 3) $fatal(1, "+vctrl_start, +hold_release and +div_first go together");
    preset = given == 3;
    held = preset;
  endtask

  // The ring start is worked out half a step after the parameters load, once the testbench
  // has driven the band, and the ring reads it a full step after. Its first rising edge comes
  // half a period after it starts, and the divider rises one delay after its
  // START_RATIO-th edge, with vctrl still while the detector is held.
  initial begin
    real period;
    wait (params_loaded);
    if (preset) begin
      #(0.5 * seconds_to_ns(TIME_STEP));
      period = 1.0 / ring_frequency(int'({b1, b0}), vctrl_start, vctrl_start);
      vco_start = seconds_to_ns(div_first - div_delay - (real'(u_div.START_RATIO) - 0.5) * period);
      if (vco_start < seconds_to_ns(TIME_STEP) || hold_release >= div_first)
        $fatal(1, "start plusargs leave no room: ring start %.3f ns, release %.3f ns, first divider edge %.3f ns",
               vco_start, hold_release * 1.0e9, div_first * 1.0e9);
      #(seconds_to_ns(hold_release) - $realtime);
      held = 1'b0;
    end
  end

  assign hold_in = hold || held;
  assign force_in = \force && !preset;

  // DETECTOR, PUMPS AND FILTER
  pfd_model u_pfd (.ref_clk(\ref ), .div_clk(div), .hold(hold_in), .up(up), .dn(dn), .wide(wide));

  pump_model u_pump (
      .up(up), .dn(dn), .hold(hold_in), .vctrl(vctrl), .vbp(vbp), .i_main(i_main), .i_second(i_second)
  );

  ffdac_model u_ffdac (
      .code({ffcode5, ffcode4, ffcode3, ffcode2, ffcode1, ffcode0}), .sign(ffsign), .enable(ffen),
      .vctrl(vctrl), .i_ff(i_ff)
  );

  filter_model u_filter (
      .i_main(i_main), .i_second(i_second), .i_ff(i_ff), .force_on(force_in), .tap({sel1, sel0}),
      .closed(!hold_in && !force_in), .preset(preset), .vctrl_start(vctrl_start), .vctrl(vctrl),
      .vbp(vbp), .moving(moving)
  );

  // OSCILLATOR, DIVIDER AND OUTPUT
  vco_model u_vco (.vctrl(vctrl), .vbp(vbp), .band({b1, b0}), .start(vco_start), .clk(clk), .freq(freq));

  divider_model u_div (.clk(clk), .ratio({ratio4, ratio3, ratio2, ratio1, ratio0}), .div(div));

  outgate_model u_gate (.clk(clk), .en(out_en), .rst_n(rst_n), .div(div), .clk_out(clk_out));

  function automatic int violations();
    return u_filter.violations + u_pump.violations + u_div.violations;
  endfunction

endmodule
