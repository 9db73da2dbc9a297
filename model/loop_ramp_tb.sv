// Closed loop around the ramp accumulator RTL: lock, glide 600 to 800 MHz or back in 10 us, settle.
`timescale 1ns/1fs

module loop_ramp_tb;
  import pll_model_pkg::*;

  localparam logic [23:0] RATE = 24'd134218;   // 4 / 500 of N per cycle
  localparam real         RAMP_GO = 5.0e-6;
  localparam real         SETTLE_AFTER = 4.0e-6;
  localparam real         PRESET_OFFSET = 0.01;    // start 1 % fast

  logic [4:0]  start_n = 5'd12;
  logic [4:0]  stop_n = 5'd16;
  bit          feed_forward = 1'b1;

  logic        ref_clk, vco_clk, div_clk;
  logic        rst_n_async = 1'b0;
  logic        rst_n;
  logic        hold = 1'b1;
  logic        load = 1'b0;
  logic        start = 1'b0;
  logic        busy, rising, done;
  logic [28:0] n_value;
  logic [4:0]  ratio;
  logic        up, dn;
  logic [1:0]  band = 2'(GLIDE_BAND);
  logic [2:0]  ff_delay = '0;
  real         i_main, i_second, i_ff, vctrl, vbp, freq;

  // LOGIC UNDER TEST
  reference_model u_ref (.clk(ref_clk));

  reset_sync u_reset (.clk(ref_clk), .rst_n_async(rst_n_async), .rst_n(rst_n));

  ramp_accum u_ramp (
      .clk(ref_clk), .rst_n(rst_n), .load(load), .settled_n(start_n), .start(start),
      .stop_n(stop_n), .rate(RATE), .busy(busy), .rising(rising), .done(done),
      .n_value(n_value), .ratio(ratio)
  );

  // FEED-FORWARD TIMING
  // The feed-forward follows busy through the same two rising-edge stages and
  // falling-edge launch as the ratio word, so charge and ratio start together.
  always @(posedge ref_clk) ff_delay[1:0] <= {ff_delay[0], busy};
  always @(negedge ref_clk) ff_delay[2] <= ff_delay[1];

  // ANALOG BLOCKS
  pfd_model u_pfd (.ref_clk(ref_clk), .div_clk(div_clk), .hold(hold), .up(up), .dn(dn));

  pump_model u_pump (.up(up), .dn(dn), .vctrl(vctrl), .vbp(vbp), .i_main(i_main), .i_second(i_second));

  ffdac_model u_ffdac (
      .enable(ff_delay[2] && feed_forward), .rising(rising), .rate(RATE), .band(band), .i_ff(i_ff)
  );

  filter_model u_filter (
      .i_main(i_main), .i_second(i_second), .i_ff(i_ff), .vctrl(vctrl), .vbp(vbp)
  );

  vco_model u_vco (.vbp(vbp), .band(band), .clk(vco_clk), .freq(freq));

  divider_model u_div (.clk(vco_clk), .ratio(ratio), .div(div_clk));

  // LOGS
  string outdir;
  int    vco_log, ref_log;
  real   t_vco_last = -1.0;
  real   t_ref_last = -1.0;
  real   phase_error = 0.0;   // divider edge less nearest reference edge, s

  always @(posedge vco_clk) begin
    if (t_vco_last >= 0.0)
      $fdisplay(vco_log, "%.6f,%.1f", $realtime * 1.0e3, 1.0e9 / ($realtime - t_vco_last));
    t_vco_last = $realtime;
  end

  always @(posedge div_clk) begin
    if (t_ref_last >= 0.0) begin
      phase_error = ($realtime - t_ref_last) * 1.0e-9;
      if (phase_error > 0.5 / FREF) phase_error -= 1.0 / FREF;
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
    #0;
    u_filter.preset(V_WINDOW_MID
                    - (real'(start_n) * FREF * (1.0 + PRESET_OFFSET) - band_centre(band)) / band_gain(band));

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
    @(posedge div_clk);
    hold = 1'b0;

    #(seconds_to_ns(RAMP_GO) - $realtime);
    @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    @(posedge done);
    #(seconds_to_ns(SETTLE_AFTER));

    $fclose(vco_log);
    $fclose(ref_log);
    violations = u_filter.violations + u_pump.violations + u_div.violations;
    $display("model run ended at %.3f us with %0d assertion failures", $realtime * 1.0e-3, violations);
    if (violations != 0) $fatal(1, "model assertions failed");
    $finish;
  end

endmodule
