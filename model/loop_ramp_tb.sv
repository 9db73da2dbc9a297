// Closed loop of the core model around the ramp accumulator RTL: lock, glide 600 to 800 MHz or back in 10 us, settle.
`timescale 1ns/1fs

module loop_ramp_tb;
  import pll_model_pkg::*;

  localparam logic [23:0] RATE = 24'd134218;   // 4 / 500 of N per cycle
  // ctrl_regs' reset values; this bench has no band search, so no span scaling
  localparam logic [47:0] FF_GAIN_RESET = {12'd514, 12'd627, 12'd649, 12'd744};   // bands 3 to 0
  localparam real         RAMP_GO = 5.0e-6;
  localparam real         SETTLE_AFTER = 4.0e-6;
  localparam real         PRESET_OFFSET = 0.01;    // start 1 % fast

  logic [4:0]  start_n = 5'd12;
  logic [4:0]  stop_n = 5'd16;
  bit          feed_forward = 1'b1;

  logic        ref_clk, div_clk, wide, clk_out;
  logic        rst_n_async = 1'b0;
  logic        rst_n;
  logic        hold = 1'b1;
  logic        ctrlforce = 1'b1;
  logic        load = 1'b0;
  logic        start = 1'b0;
  logic        busy, rising, done;
  logic [28:0] n_value;
  logic [4:0]  ratio;
  logic [1:0]  band = 2'd0;
  logic [5:0]  ffcode;
  logic        ffsign, ffen;
  real         supply = 0.0;
  real         ground = 0.0;

  // LOGIC UNDER TEST
  reference_model u_ref (.clk(ref_clk));

  reset_sync u_reset (.clk(ref_clk), .rst_n_async(rst_n_async), .rst_n(rst_n));

  ramp_accum u_ramp (
      .clk(ref_clk), .rst_n(rst_n), .load(load), .settled_n(start_n), .start(start),
      .stop_n(stop_n), .rate(RATE), .busy(busy), .rising(rising), .done(done),
      .n_value(n_value), .ratio(ratio)
  );

  ff_code u_ff (
      .clk(ref_clk), .rst_n(rst_n), .busy(busy && feed_forward), .rising(rising), .n_integer(n_value[28:24]),
      .n_fraction(n_value[23:16]),
      .rate(RATE[18:8]), .gain(FF_GAIN_RESET[12*band +: 12]), .push(1'b0),
      .push_sign(1'b0), .code(ffcode), .sign(ffsign), .enable(ffen)
  );

  // CORE MODEL
  pll_core_model u_core (
      .\ref (ref_clk),
      .ratio4(ratio[4]), .ratio3(ratio[3]), .ratio2(ratio[2]), .ratio1(ratio[1]), .ratio0(ratio[0]),
      .b1(band[1]), .b0(band[0]), .hold(hold), .\force (ctrlforce), .sel1(1'b0), .sel0(1'b1),
      .ffcode5(ffcode[5]), .ffcode4(ffcode[4]), .ffcode3(ffcode[3]), .ffcode2(ffcode[2]),
      .ffcode1(ffcode[1]), .ffcode0(ffcode[0]), .ffsign(ffsign), .ffen(ffen), .out_en(1'b1),
      .rst_n(rst_n), .clk_out(clk_out), .div(div_clk), .wide(wide), .vdd(supply), .vss(ground)
  );

  // LOGS
  string outdir;
  int    vco_log, ref_log;
  real   t_vco_last = -1.0;
  real   t_ref_last = -1.0;
  real   phase_error = 0.0;   // divider edge less nearest reference edge, s

  always @(posedge u_core.clk) begin
    if (t_vco_last >= 0.0)
      $fdisplay(vco_log, "%.6f,%.1f", $realtime * 1.0e3, 1.0e9 / ($realtime - t_vco_last));
    t_vco_last = $realtime;
  end

  always @(posedge div_clk) begin
    if (t_ref_last >= 0.0) begin
      phase_error = ($realtime - t_ref_last) * 1.0e-9;
      if (phase_error > 0.5 / fref) phase_error -= 1.0 / fref;
    end
  end

  always @(posedge ref_clk) begin
    t_ref_last = $realtime;
    #1;
    $fdisplay(ref_log, "%.6f,%.9f,%0d,%.6f,%0d",
              t_ref_last * 1.0e3, real'(n_value) / 16777216.0, ratio, phase_error * 1.0e12, busy);
  end

  // SEQUENCE
  int violations;

  initial begin
    if ($test$plusargs("down")) begin
      start_n = 5'd16;
      stop_n  = 5'd12;
    end
    if ($test$plusargs("no_feed_forward")) feed_forward = 1'b0;
    wait (params_loaded);
    supply = pll_model_pkg::vdd;
    band = 2'(glide_band);

    if (!$value$plusargs("outdir=%s", outdir)) outdir = "build/model";
    vco_log = $fopen({outdir, "/ramp_vco.csv"}, "w");
    ref_log = $fopen({outdir, "/ramp_ref.csv"}, "w");
    if (vco_log == 0 || ref_log == 0) $fatal(1, "cannot write logs under %s", outdir);
    $fdisplay(vco_log, "time_ps,freq_hz");
    $fdisplay(ref_log, "time_ps,n,ratio,phase_error_ps,busy");

    repeat (3) @(negedge ref_clk);
    rst_n_async = 1'b1;
    repeat (3) @(negedge ref_clk);
    load = 1'b1;
    @(negedge ref_clk);
    load = 1'b0;

    // release from mid window, then step the control to start 1 % fast
    @(posedge div_clk);
    ctrlforce = 1'b0;
    hold = 1'b0;
    u_core.u_filter.disturb(vctrl_for(glide_band, real'(start_n) * fref * (1.0 + PRESET_OFFSET)) - window_mid);

    #(seconds_to_ns(RAMP_GO) - $realtime);
    @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    @(posedge done);
    #(seconds_to_ns(SETTLE_AFTER));

    $fclose(vco_log);
    $fclose(ref_log);
    violations = u_core.violations();
    $display("model run ended at %.3f us with %0d assertion failures", $realtime * 1.0e-3, violations);
    if (violations != 0) $fatal(1, "model assertions failed");
    $finish;
  end

endmodule
