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

  // PARAMETERS
  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file given (+params=FILE)");
    load_params(path);
    #1;
    if (vdd - vss < vdd_fitted() - 1.0e-3 || vdd - vss > vdd_fitted() + 1.0e-3)
      $fatal(1, "supply %.3f V is not the %.3f V of the %s fit", vdd - vss, vdd_fitted(), corner);
  end

  function automatic real vdd_fitted();
    return pll_model_pkg::vdd;
  endfunction

  // DETECTOR, PUMPS AND FILTER
  pfd_model u_pfd (.ref_clk(\ref ), .div_clk(div), .hold(hold), .up(up), .dn(dn), .wide(wide));

  pump_model u_pump (
      .up(up), .dn(dn), .hold(hold), .vctrl(vctrl), .vbp(vbp), .i_main(i_main), .i_second(i_second)
  );

  ffdac_model u_ffdac (
      .code({ffcode5, ffcode4, ffcode3, ffcode2, ffcode1, ffcode0}), .sign(ffsign), .enable(ffen),
      .vctrl(vctrl), .i_ff(i_ff)
  );

  filter_model u_filter (
      .i_main(i_main), .i_second(i_second), .i_ff(i_ff), .force_on(\force ), .tap({sel1, sel0}),
      .closed(!hold && !\force ), .vctrl(vctrl), .vbp(vbp), .moving(moving)
  );

  // OSCILLATOR, DIVIDER AND OUTPUT
  vco_model u_vco (.vctrl(vctrl), .vbp(vbp), .band({b1, b0}), .clk(clk), .freq(freq));

  divider_model u_div (.clk(clk), .ratio({ratio4, ratio3, ratio2, ratio1, ratio0}), .div(div));

  outgate_model u_gate (.clk(clk), .en(out_en), .rst_n(rst_n), .div(div), .clk_out(clk_out));

  function automatic int violations();
    return u_filter.violations + u_pump.violations + u_div.violations;
  endfunction

endmodule
