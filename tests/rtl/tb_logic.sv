`timescale 1ns/1fs

module tb_logic;
  import pll_model_pkg::*;

  localparam int          RATE = 134218;         // 600 to 800 MHz in 10 us
  localparam int          RATE_MAX = 268436;
  localparam int          STARTUP_CYCLES = 15000;
  localparam int          RELOCK_CYCLES = 6000;
  localparam real         MIN_PERIOD = 1.19;     // ns
  localparam real         FREQUENCY_TOLERANCE = 5.0e-3;
  localparam real         KICK = 0.15;           // V on vctrl and vbp, towards mid window
  localparam int          PUSH_CODE = 32;
  localparam int          PUSH_CYCLES = 128;
  localparam int          READING_TOLERANCE = 3;  // counts
  localparam real         GAIN_TOLERANCE = 0.03;
  // The dither keeps the running sum within one code of the product, and the
  // truncation of N and of the code to 1/256 adds up to about 0.02 codes.
  localparam int          FF_SEGMENT = 64;              // cycles
  localparam real         FF_SEGMENT_TOLERANCE = 0.04;  // codes, mean over a segment
  localparam real         FF_MEAN_TOLERANCE = 0.03;     // codes, mean over a ramp

  logic        ref_clk;
  logic        rst_n_async = 1'b0;

  `include "model/bench/ctrl_core.svh"

  string scenario;
  string case_name = "setup";
  string failing_cases [$];
  int    failures = 0;
  int    passes = 0;

  // REFERENCE
  reference_model u_ref (.clk(ref_clk));

  // CHECKS
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passes++;
    end else begin
      failures++;
      $display("FAIL %s: %s at %.3f us", case_name, what, $realtime * 1.0e-3);
      if (failing_cases.size() == 0 || failing_cases[$] != case_name) failing_cases.push_back(case_name);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    $display("case %s at %.3f us", name, $realtime * 1.0e-3);
  endtask

  function automatic logic [31:0] profile_word(input int stop, input int rate);
    return {24'(rate), 3'b000, 5'(stop)};
  endfunction

  task automatic write_ok(input logic [7:0] address, input logic [31:0] data, input string what);
    bit error;
    apb_write(address, data, error);
    check(!error, {what, " accepted"});
  endtask

  task automatic read_status(output logic [31:0] status);
    apb_read(STATUS, status);
  endtask

  task automatic clear_sticky();
    bit error;
    apb_write(STATUS, 32'h22, error);
  endtask

  // A bad write must raise pslverr and the sticky bit and leave the register as it was.
  task automatic expect_reject(input logic [7:0] address, input logic [31:0] data, input string what);
    bit          error;
    logic [31:0] old_value, new_value, status;
    clear_sticky();
    apb_read(address, old_value);
    apb_write(address, data, error);
    apb_read(address, new_value);
    read_status(status);
    check(error, {what, " raises pslverr"});
    check(status[REJECTED], {what, " sets rejected"});
    if (address != CTRL) check(new_value == old_value, $sformatf("%s leaves the register at %h, read %h", what, old_value, new_value));
    else check(new_value[2:0] == old_value[2:0], {what, " leaves CTRL as it was"});
    clear_sticky();
  endtask

  // MONITORS
  // Output periods, and the gate rule: nothing moves band, ratio or force
  // within two reference cycles of out_en falling, unless a reset acts.
  real t_out_last = -1.0;
  real shortest_period = 1.0e9;
  int  out_edges = 0;
  real t_gate = -1.0e9;
  int  gate_violations = 0;
  bit  in_reset = 1'b1;
  bit  disturbed = 1'b0;

  // Periods between a forced disturbance and the gate closing are left out,
  // because the detector needs up to a window to see the disturbance.
  always @(posedge clk_out) begin
    real now;
    now = $realtime;
    if (t_out_last >= 0.0 && !disturbed && now - t_out_last < shortest_period) shortest_period = now - t_out_last;
    t_out_last = now;
    out_edges++;
  end

  always @(negedge out_en) if (!in_reset) t_gate = $realtime;

  always @(band or ctrlforce or ctrlforce_sel or hold) begin
    if (!in_reset && $realtime - t_gate < 39.0) begin
      gate_violations++;
      $display("gate rule: band or force moved %.1f ns after out_en fell", $realtime - t_gate);
    end
  end

  always @(ratio) begin
    if (!in_reset && !u_ctrl.ramp_busy && $realtime - t_gate < 39.0) begin
      gate_violations++;
      $display("gate rule: ratio moved %.1f ns after out_en fell", $realtime - t_gate);
    end
  end

  // wide flag and loss of lock while a ramp runs with the output enabled
  int ramp_lol = 0;
  always @(posedge u_ctrl.lost) if (u_ctrl.ramp_busy) ramp_lol++;

  // FEED-FORWARD MEAN
  // While a ramp is tracked, the exact product of the gain, the table between
  // integers and the rate is worked out for every cycle of the accumulator and
  // held for the two cycles that the code takes to leave. The code is then
  // compared with it in segments of FF_SEGMENT cycles and over the whole ramp.
  bit     ff_tracking = 1'b0;
  int     ff_gain_expected, ff_rate;
  bit     ff_pending [3];
  real    ff_pending_value [3];
  real    ff_wanted_sum, ff_segment_wanted, ff_worst_segment;
  longint ff_code_sum, ff_segment_code;
  int     ff_cycles, ff_segment_cycles, ff_misaligned;

  function automatic real power_of(input int n);
    if (n < 7 || n > 17) return 0.0;
    return $floor(4096.0 / (real'(n) ** 1.5) + 0.5);
  endfunction

  function automatic real wanted_code(input int gain, input logic [28:0] n_value, input int rate);
    real n, value;
    int  whole;
    n = real'(n_value) / 16777216.0;
    whole = int'(n_value[28:24]);
    value = real'(gain) * (power_of(whole) - (n - real'(whole)) * (power_of(whole) - power_of(whole + 1)))
            * real'(rate / 256) / 2097152.0;
    return value > 63.0 ? 63.0 : value;
  endfunction

  task automatic ff_clear();
    ff_pending = '{1'b0, 1'b0, 1'b0};
    ff_wanted_sum = 0.0;
    ff_code_sum = 0;
    ff_cycles = 0;
    ff_segment_wanted = 0.0;
    ff_segment_code = 0;
    ff_segment_cycles = 0;
    ff_worst_segment = 0.0;
    ff_misaligned = 0;
  endtask

  always @(negedge ref_clk) begin
    real error;
    ff_pending[2] = ff_pending[1];
    ff_pending_value[2] = ff_pending_value[1];
    ff_pending[1] = ff_pending[0];
    ff_pending_value[1] = ff_pending_value[0];
    ff_pending[0] = ff_tracking && u_ctrl.ramp_busy;
    ff_pending_value[0] = ff_pending[0] ? wanted_code(ff_gain_expected, u_ctrl.n_value, ff_rate) : 0.0;
    #1;
    if (ff_tracking) begin
      if (ffen !== ff_pending[2]) ff_misaligned++;
      if (ff_pending[2]) begin
        ff_code_sum += ffcode;
        ff_wanted_sum += ff_pending_value[2];
        ff_cycles++;
        ff_segment_code += ffcode;
        ff_segment_wanted += ff_pending_value[2];
        ff_segment_cycles++;
        if (ff_segment_cycles == FF_SEGMENT) begin
          error = (real'(ff_segment_code) - ff_segment_wanted) / real'(FF_SEGMENT);
          if (error < 0.0) error = -error;
          if (error > ff_worst_segment) ff_worst_segment = error;
          ff_segment_code = 0;
          ff_segment_wanted = 0.0;
          ff_segment_cycles = 0;
        end
      end
    end
  end

  // MEASUREMENTS
  task automatic measure_output(input real window_ns, output real frequency);
    int  first;
    real start;
    @(posedge clk_out);
    start = $realtime;
    first = out_edges;
    #(window_ns);
    @(posedge clk_out);
    frequency = real'(out_edges - first) / (($realtime - start) * 1.0e-9);
  endtask

  task automatic wait_ramp_end(input int cycles, output int taken);
    taken = 0;
    while (u_ctrl.ramp_busy && taken < cycles) begin
      @(negedge ref_clk);
      taken++;
    end
  endtask

  task automatic expect_frequency(input int n, input string what);
    real f;
    #(2000.0);
    measure_output(1000.0, f);
    check(f > real'(n) * fref * (1.0 - FREQUENCY_TOLERANCE) && f < real'(n) * fref * (1.0 + FREQUENCY_TOLERANCE),
          $sformatf("%s: clk_out %.3f MHz for N = %0d", what, f * 1.0e-6, n));
  endtask

  int cal_valid = 0;
  int cal_band, cal_reading;

  // BAND CHOICE AS THE CONTROLLER MUST MAKE IT
  // Worked here from the band table read over APB, so that the check does not
  // lean on the controller's own arithmetic.
  int table_fast [4];
  int table_slow [4];

  // Typical span over measured span, or typical reading over reading for the
  // calibrated band, in 1/1024, rounded and clipped like the controller.
  function automatic int rounded_scale(input int typical, input int measured);
    int scale;
    if (measured <= 0) return 1024;
    scale = (typical * 1024 + measured / 2) / measured;
    return scale > 4095 ? 4095 : scale;
  endfunction

  function automatic int span_scale(input int b);
    int typical [4] = '{1176, 589, 505, 367};
    return rounded_scale(typical[b], table_fast[b] - table_slow[b]);
  endfunction

  function automatic int expected_scale(input int b);
    int typical [4] = '{268, 307, 318, 388};
    if (cal_valid == 1 && b == cal_band) return rounded_scale(typical[b], cal_reading);
    return span_scale(b);
  endfunction

  // CALIBRATION AS THE MODEL PREDICTS IT
  task automatic read_calibration();
    logic [31:0] word;
    apb_read(FF_CAL, word);
    cal_reading = int'(word[11:0]);
    cal_band = int'(word[13:12]);
    cal_valid = int'(word[14]);
  endtask

  // count at N = 16 after a push from the point where band b runs at f, sign +1 sourcing
  function automatic real pushed_count(input int b, input real f, input real sign);
    real v, step;
    v = vctrl_for(b, f);
    step = 0.05 / fref;
    repeat (PUSH_CYCLES * 20) v += sign * real'(PUSH_CODE) * ffdac_unit_ratio * main_pump(v) * step / c1;
    return band_frequency(b, v) * 1.28e-6;
  endfunction

  function automatic real expected_reading(input int b);
    return 1024.0 - pushed_count(b, 800.0e6, 1.0) + pushed_count(b, 600.0e6, -1.0) - 768.0;
  endfunction

  // Gain whose mean code over the 600 to 800 MHz glide at RATE meets the model's
  // mean need in codes, C1 df/dt / (|Kvco| ffdac unit).
  function automatic real needed_gain(input int b);
    real need, supplied, f, v;
    int  n;
    need = 0.0;
    supplied = 0.0;
    for (int i = 0; i <= 200; i++) begin
      f = 600.0e6 + 1.0e6 * real'(i);
      v = vctrl_for(b, f);
      need += c1 * 20.0e12 / (-band_gain(b, v) * ffdac_unit_ratio * main_pump(v));
      n = i == 200 ? 16 : 12 + i / 50;
      supplied += $floor(4096.0 / (real'(n) ** 1.5) + 0.5) * real'(RATE / 256) / 2097152.0;
    end
    return need / supplied;
  endfunction

  task automatic read_table();
    logic [31:0] word;
    for (int b = 0; b < 4; b++) begin
      apb_read(BAND_TABLE + 8'(8 * b), word);
      table_fast[b] = int'(word);
      apb_read(BAND_TABLE + 8'(8 * b + 4), word);
      table_slow[b] = int'(word);
    end
  endtask

  function automatic int expected_band(input int n);
    int  best = -1;
    int  best_score = 0;
    int  score;
    if (n >= 12 && n <= 16) begin
      for (int b = 3; b >= 0; b--) begin
        if (table_fast[b] >= 1024 + 25 && table_slow[b] + 25 <= 768) begin
          score = (table_fast[b] - 1024 < 768 - table_slow[b]) ? table_fast[b] - 1024 : 768 - table_slow[b];
          if (best < 0 || score > best_score) begin
            best = b;
            best_score = score;
          end
        end
      end
      if (best >= 0) return best;
    end
    for (int b = 3; b >= 0; b--) begin
      if (64 * n + 25 <= table_fast[b] && table_slow[b] + 25 <= 64 * n) begin
        score = table_fast[b] + table_slow[b] - 128 * n;
        if (score < 0) score = -score;
        if (best < 0 || score < best_score) begin
          best = b;
          best_score = score;
        end
      end
    end
    return best;
  endfunction

  function automatic bit stop_fits(input int b, input int n);
    return 64 * n + 25 <= table_fast[b] && table_slow[b] + 25 <= 64 * n;
  endfunction

  // first N from low to high in the range that band b cannot hold, or -1
  function automatic int stop_outside(input int b, input int low, input int high);
    for (int n = low; n <= high; n++) if (!stop_fits(b, n)) return n;
    return -1;
  endfunction

  function automatic int glide_margin(input int b);
    int fast_margin, slow_margin;
    fast_margin = table_fast[b] - 1024;
    slow_margin = 768 - table_slow[b];
    return fast_margin < slow_margin ? fast_margin : slow_margin;
  endfunction

  // The glide band's reading against the model, and its gain against the
  // model's need over the glide.
  task automatic check_calibration();
    logic [31:0] word;
    int          glide;
    real         expected, gain, needed;
    read_calibration();
    glide = expected_band(16);
    check(cal_valid == 1 && cal_band == glide, $sformatf("calibration of band %0d (valid %0d), glide band %0d", cal_band, cal_valid, glide));
    if (cal_valid != 1 || cal_band != glide) return;
    expected = expected_reading(glide);
    check(real'(cal_reading) > expected - READING_TOLERANCE && real'(cal_reading) < expected + READING_TOLERANCE,
          $sformatf("calibration reading %0d counts against %.1f from the model", cal_reading, expected));
    apb_read(FF_GAIN + 8'(4 * glide), word);
    gain = real'(word) * real'(u_ctrl.gain_scale[glide]) / 1024.0;
    needed = needed_gain(glide);
    $display("band %0d reading %0d (model %.1f), gain %.1f, need %.1f, from the span %.1f", glide, cal_reading,
             expected, gain, needed, real'(word) * real'(span_scale(glide)) / 1024.0);
    check(gain > needed * (1.0 - GAIN_TOLERANCE) && gain < needed * (1.0 + GAIN_TOLERANCE),
          $sformatf("glide band %0d gain %.1f against %.1f from the model's need", glide, gain, needed));
  endtask

  // CASES
  task automatic reset_state();
    logic [31:0] word;
    begin_case("reset_state");
    check(out_en === 1'b0 && hold === 1'b1 && ctrlforce === 1'b1 && ctrlforce_sel === 2'b01,
          "output gated, detector held, vctrl preset to mid");
    check(band === 2'd3 && ratio === 5'd16 && ffen === 1'b0, "slowest band, N = 16, feed-forward off");
    apb_read(CTRL, word);
    check(word == 32'd0, $sformatf("CTRL resets to 0, read %h", word));
    apb_read(TARGET, word);
    check(word == 32'd16, $sformatf("TARGET resets to 16, read %h", word));
    apb_read(STATUS, word);
    check(word == 32'h300, $sformatf("STATUS resets to band 3 and no flag, read %h", word));
    apb_read(FF_CAL, word);
    check(word == 32'd0, $sformatf("FF_CAL resets to 0, read %h", word));
    for (int b = 0; b < 4; b++) begin
      apb_read(FF_GAIN + 8'(4 * b), word);
      check(word == 32'(u_ctrl.u_regs.FF_GAIN_RESET[12*b +: 12]), $sformatf("FF_GAIN%0d resets to the design value", b));
    end
  endtask

  task automatic rejections_idle();
    begin_case("reject_target_range");
    expect_reject(TARGET, 32'd7, "TARGET 7");
    expect_reject(TARGET, 32'd17, "TARGET 17");
    expect_reject(TARGET, 32'h0001_0010, "TARGET with upper bits");
    begin_case("reject_profile_fields");
    expect_reject(PROFILE, profile_word(7, RATE), "profile stop 7");
    expect_reject(PROFILE, profile_word(17, RATE), "profile stop 17");
    expect_reject(PROFILE, profile_word(14, 0), "profile rate zero");
    expect_reject(PROFILE, profile_word(14, RATE_MAX + 1), "profile rate above the limit");
    expect_reject(PROFILE, profile_word(14, RATE) | 32'h20, "profile with a reserved bit");
    begin_case("reject_reserved_bits");
    expect_reject(CTRL, 32'h11, "CTRL with a reserved bit");
    expect_reject(FF_GAIN, 32'h1000, "FF_GAIN above 12 bits");
    begin_case("reject_read_only_and_unmapped");
    expect_reject(BAND_TABLE + 8'h04, 32'h123, "BAND_TABLE write");
    expect_reject(FF_CAL, 32'h1, "FF_CAL write");
    expect_reject(8'h50, 32'h1, "write to 0x50");
    expect_reject(8'h01, 32'h1, "misaligned write");
    begin_case("reject_go_unlocked");
    expect_reject(CTRL, 32'h9, "go before lock");
  endtask

  task automatic start_up(input int n, input string name);
    bit  ok;
    int  b;
    begin_case(name);
    write_ok(TARGET, 32'(n), "TARGET");
    write_ok(CTRL, 32'h1, "enable");
    wait_out_en(STARTUP_CYCLES, ok);
    check(ok, $sformatf("output enabled within %0d reference cycles", STARTUP_CYCLES));
    if (!ok) return;
    read_table();
    for (b = 0; b < 4; b++) begin
      check(table_fast[b] - int'(band_frequency(b, window_low) * 1.28e-6) <= 2
            && int'(band_frequency(b, window_low) * 1.28e-6) - table_fast[b] <= 2,
            $sformatf("band %0d low-end count %0d against %.1f", b, table_fast[b], band_frequency(b, window_low) * 1.28e-6));
      check(table_slow[b] - int'(band_frequency(b, window_high) * 1.28e-6) <= 2
            && int'(band_frequency(b, window_high) * 1.28e-6) - table_slow[b] <= 2,
            $sformatf("band %0d high-end count %0d against %.1f", b, table_slow[b], band_frequency(b, window_high) * 1.28e-6));
    end
    check(int'(band) == expected_band(n), $sformatf("band %0d chosen for N = %0d, expected %0d", band, n, expected_band(n)));
    check_calibration();
    for (b = 0; b < 4; b++)
      check(int'(u_ctrl.gain_scale[b]) == expected_scale(b),
            $sformatf("band %0d gain scale %0d, expected %0d from the table", b, u_ctrl.gain_scale[b], expected_scale(b)));

    // The fit names its glide band from the oscillator bench, the controller
    // from counts, so they may differ only where the margins lie within a count or two.
    if (n >= 12 && int'(band) != glide_band)
      check(glide_margin(glide_band) >= glide_margin(int'(band)) - 2,
            $sformatf("band %0d chosen, the fit's glide band %0d has margin %0d against %0d counts",
                      band, glide_band, glide_margin(glide_band), glide_margin(int'(band))));
    check(u_ctrl.cal_done && !u_ctrl.cal_fail && !hold && !ctrlforce, "calibrated and released");
    expect_frequency(n, "locked");
  endtask

  // One ramp from the present N with profile p, checked from go to settling.
  task automatic ramp(input int p, input int stop, input int rate, input string name);
    logic [31:0] word, status;
    bit          error;
    int          start, taken, expected, lol_before;
    bit          stays;
    begin_case(name);
    apb_read(TARGET, word);
    start = int'(word);
    apb_read(FF_GAIN + 8'(4 * band), word);
    ff_gain_expected = (int'(word) * expected_scale(int'(band)) + 512) / 1024;
    if (ff_gain_expected > 4095) ff_gain_expected = 4095;
    ff_rate = rate;
    ff_clear();
    clear_sticky();
    lol_before = ramp_lol;
    ff_tracking = 1'b1;
    apb_write(CTRL, 32'h9 | 32'(p << 1), error);
    check(!error, $sformatf("go with profile %0d from %0d to %0d accepted", p, start, stop));
    if (error) begin
      ff_tracking = 1'b0;
      return;
    end
    @(negedge ref_clk);
    check(u_ctrl.ramp_busy, "ramp running");
    repeat (4) @(negedge ref_clk);
    check(ffen && ffsign == (stop < start) && ffcode != 0, $sformatf("feed-forward on, sign %0d, code %0d", ffsign, ffcode));
    expected = ((stop > start ? stop - start : start - stop) * 16777216 + rate - 1) / rate;
    stays = 1'b1;
    taken = 0;
    while (u_ctrl.ramp_busy && taken < expected + 100) begin
      @(negedge ref_clk);
      taken++;
      if (!out_en) stays = 1'b0;
    end
    taken += 5;
    check(taken >= expected - 3 && taken <= expected + 3, $sformatf("ramp took %0d cycles, expected %0d", taken, expected));
    check(stays && ramp_lol == lol_before, "lock held and output enabled through the ramp");
    repeat (4) @(negedge ref_clk);
    ff_tracking = 1'b0;
    check(!ffen && ratio == 5'(stop), $sformatf("feed-forward off and ratio %0d at the stop", ratio));
    check(ff_misaligned == 0 && ff_cycles > 0,
          $sformatf("feed-forward on for the %0d ramp cycles, two cycles late, %0d cycles apart", ff_cycles, ff_misaligned));
    if (ff_cycles > 0) begin
      $display("feed-forward mean code %.4f, exact product %.4f, over %0d cycles, worst %0d-cycle segment %.4f codes apart",
               real'(ff_code_sum) / real'(ff_cycles), ff_wanted_sum / real'(ff_cycles), ff_cycles, FF_SEGMENT, ff_worst_segment);
      check((real'(ff_code_sum) - ff_wanted_sum) / real'(ff_cycles) < FF_MEAN_TOLERANCE
            && (ff_wanted_sum - real'(ff_code_sum)) / real'(ff_cycles) < FF_MEAN_TOLERANCE,
            $sformatf("mean code %.4f against the exact product %.4f (gain %0d)", real'(ff_code_sum) / real'(ff_cycles),
                      ff_wanted_sum / real'(ff_cycles), ff_gain_expected));
      check(ff_worst_segment < FF_SEGMENT_TOLERANCE,
            $sformatf("mean code of a %0d-cycle segment %.4f codes from the exact product", FF_SEGMENT, ff_worst_segment));
    end
    apb_read(TARGET, word);
    check(word == 32'(stop), $sformatf("TARGET %0d after the ramp", word));
    read_status(status);
    check(status[LOCK] && !status[LOL] && !status[RAMP_BUSY], $sformatf("status %h after the ramp", status));
    expect_frequency(stop, "after the ramp");
  endtask

  // A TARGET write while enabled gates the output, relocks and enables it again.
  task automatic retarget(input int n, input string name);
    bit  ok;
    real t_write;
    begin_case(name);
    t_write = $realtime;
    write_ok(TARGET, 32'(n), "TARGET");
    repeat (2) @(negedge ref_clk);
    check(!out_en, "output gated after the write");
    wait_out_en(RELOCK_CYCLES, ok);
    check(ok, "output enabled again");
    if (!ok) return;
    check(int'(band) == expected_band(n), $sformatf("band %0d for N = %0d, expected %0d", band, n, expected_band(n)));
    check(ratio == 5'(n), "ratio at the new N");
    expect_frequency(n, "after the relock");
  endtask

  task automatic kick_and_relock(input int n, input string what);
    bit          ok;
    logic [31:0] status, word;
    int          cycles = 0;
    disturbed = 1'b1;
    u_core.u_filter.disturb(u_core.u_filter.vctrl > window_mid ? -KICK : KICK);
    while (out_en && cycles < 400) begin
      @(negedge ref_clk);
      cycles++;
    end
    #(5.0);
    disturbed = 1'b0;
    check(!out_en, $sformatf("%s: output gated after the disturbance", what));
    wait_out_en(RELOCK_CYCLES, ok);
    check(ok, $sformatf("%s: output enabled again", what));
    if (!ok) return;
    read_status(status);
    check(status[LOL] && status[LOCK], $sformatf("%s: lol sticky and locked again, status %h", what, status));
    apb_read(TARGET, word);
    check(word == 32'(n), $sformatf("%s: TARGET %0d, expected %0d", what, word, n));
    check(ratio == 5'(n), $sformatf("%s: ratio %0d, expected %0d", what, ratio, n));
    expect_frequency(n, what);
    clear_sticky();
  endtask

  task automatic lol_enabled();
    begin_case("lol_output_enabled");
    kick_and_relock(int'(u_ctrl.target_n), "settled");
  endtask

  task automatic lol_during_ramp(input int p, input int stop);
    bit          error;
    int          start, lol_before;
    logic [31:0] word;
    begin_case("lol_during_ramp");
    apb_read(TARGET, word);
    start = int'(word);
    lol_before = ramp_lol;
    apb_write(CTRL, 32'h9 | 32'(p << 1), error);
    check(!error, "go accepted");
    repeat (150) @(negedge ref_clk);
    check(u_ctrl.ramp_busy, "ramp still running at the disturbance");
    kick_and_relock(start < stop ? start : stop, "mid-ramp");
    check(ramp_lol == lol_before + 1, "loss of lock seen during the ramp");
    check(!u_ctrl.ramp_busy, "ramp ended");
  endtask

  task automatic lol_after_down_ramp(input int p_down, input int stop);
    begin_case("lol_after_down_ramp");
    ramp(p_down, stop, RATE, "lol_after_down_ramp");
    begin_case("lol_after_down_ramp");
    kick_and_relock(stop, "after the downward ramp");
  endtask

  task automatic busy_writes(input int p, input int other, input int stop);
    bit          error;
    logic [31:0] word;
    int          start, taken, expected;
    begin_case("reject_while_ramping");
    apb_read(TARGET, word);
    start = int'(word);
    apb_write(CTRL, 32'h9 | 32'(p << 1), error);
    check(!error, "go accepted");
    repeat (20) @(negedge ref_clk);
    expect_reject(CTRL, 32'h9 | 32'(other << 1), "go while busy");
    expect_reject(TARGET, 32'(start), "TARGET while busy");
    expect_reject(PROFILE + 8'(4 * p), profile_word(start, RATE), "active profile, stop behind");
    expect_reject(PROFILE + 8'(4 * p), profile_word(start < stop ? start + 1 : start - 1, RATE), "active profile, stop ahead");
    expect_reject(PROFILE + 8'(4 * p), profile_word(stop, 4 * RATE), "active profile, rate times 4");
    write_ok(PROFILE + 8'(4 * other), profile_word(14, RATE), "another profile while busy");
    expected = ((stop > start ? stop - start : start - stop) * 16777216 + RATE - 1) / RATE;
    wait_ramp_end(4 * expected, taken);
    taken += 20 + 4 * 12;
    check(!u_ctrl.ramp_busy, "ramp ended");
    repeat (4) @(negedge ref_clk);
    check(ratio == 5'(stop), $sformatf("ramp ended at the latched stop %0d, ratio %0d", stop, ratio));
    apb_read(TARGET, word);
    check(word == 32'(stop), "TARGET at the latched stop");
  endtask

  task automatic go_rejections(input int n);
    int outside;
    begin_case("reject_go_checks");
    expect_reject(CTRL, 32'h1 | 32'h8 | (32'd3 << 1), "go with a zero rate in the profile");
    write_ok(PROFILE + 8'hC, profile_word(n, RATE), "profile 3 at N");
    expect_reject(CTRL, 32'h1 | 32'h8 | (32'd3 << 1), "go with stop equal to N");
    outside = stop_outside(int'(band), 8, 16);
    check(outside > 0, $sformatf("band %0d holds every N from 8 to 16, so the range rule cannot be tried", band));
    if (outside > 0) begin
      write_ok(PROFILE + 8'hC, profile_word(outside, RATE), "profile 3 outside the band");
      expect_reject(CTRL, 32'h1 | 32'h8 | (32'd3 << 1), $sformatf("go with stop %0d outside the band", outside));
    end
  endtask

  task automatic reset_mid_ramp(input int p);
    bit error;
    begin_case("reset_mid_ramp");
    write_ok(PROFILE + 8'(4 * p), profile_word(12, RATE), "profile to 12");
    apb_write(CTRL, 32'h9 | 32'(p << 1), error);
    check(!error, "go accepted");
    repeat (100) @(negedge ref_clk);
    check(u_ctrl.ramp_busy, "ramp running at the reset");
    #3;
    in_reset = 1'b1;
    rst_n_async = 1'b0;
    #1;
    check(out_en === 1'b0 && ratio === 5'd16 && band === 2'd3 && ctrlforce === 1'b1 && hold === 1'b1
          && ffen === 1'b0, "reset gates the output and returns to N = 16 in the slowest band at once");
    #(0.5);
    check(clk_out === 1'b0, "clk_out low under reset");
    begin
      int edges_before = out_edges;
      repeat (5) @(negedge ref_clk);
      check(out_edges == edges_before, "no clk_out edge under reset");
    end
    rst_n_async = 1'b1;
    repeat (4) @(negedge ref_clk);
    in_reset = 1'b0;
    check(!u_ctrl.ramp_busy && !out_en && u_ctrl.u_regs.enable == 1'b0, "idle after reset");
  endtask

  task automatic calibration_fails();
    bit          error;
    int          n = 0;
    logic [31:0] status;
    int          edges_before;
    begin_case("cal_fail");
    edges_before = out_edges;
    write_ok(TARGET, 32'd16, "TARGET");
    write_ok(CTRL, 32'h1, "enable");
    while (!u_ctrl.cal_done && n < STARTUP_CYCLES) begin
      @(negedge ref_clk);
      n++;
    end
    repeat (2000) @(negedge ref_clk);
    read_status(status);
    check(status[CAL_DONE] && status[CAL_FAIL] && !status[LOCK], $sformatf("cal_fail raised, status %h", status));
    check(!out_en && hold && ctrlforce, "output gated, detector held");
    check(out_edges == edges_before, $sformatf("%0d clk_out edges", out_edges - edges_before));
    write_ok(PROFILE, profile_word(12, RATE), "profile 0");
    expect_reject(CTRL, 32'h9, "go after cal_fail");
  endtask

  // The DAC unit is scaled after the file is read, to put the reading below
  // the lower bound and above the upper one. Either ends in cal_fail, which a
  // TARGET write does not leave. The reading follows the unit, so each factor
  // puts the fit's own reading 30% beyond its bound.
  task automatic calibration_bounds();
    real         unit_fitted, reading_fitted;
    real         factors [2];
    string       names [2] = '{"cal_reading_low", "cal_reading_high"};
    logic [31:0] status;
    int          n;
    unit_fitted = ffdac_unit_ratio;
    reading_fitted = expected_reading(glide_band);
    factors[0] = 0.7 * 128.0 / reading_fitted;
    factors[1] = 1.3 * 768.0 / reading_fitted;
    for (int i = 0; i < 2; i++) begin
      begin_case(names[i]);
      ffdac_unit_ratio = unit_fitted * factors[i];
      write_ok(TARGET, 32'd16, "TARGET");
      write_ok(CTRL, 32'h1, "enable");
      n = 0;
      while (u_ctrl.u_sequencer.state != u_ctrl.u_sequencer.SELECT && n < STARTUP_CYCLES) begin
        @(negedge ref_clk);
        n++;
      end
      while (!u_ctrl.cal_done && n < STARTUP_CYCLES) begin
        @(negedge ref_clk);
        n++;
      end
      read_status(status);
      read_calibration();
      check(status[CAL_DONE] && status[CAL_FAIL] && !status[LOCK], $sformatf("cal_fail raised, status %h", status));
      check(i == 0 ? cal_reading < 128 : cal_reading > 768, $sformatf("reading %0d beyond the bound", cal_reading));
      check(!out_en && hold && ctrlforce, "output gated, detector held");
      write_ok(TARGET, 32'd14, "TARGET");
      repeat (300) @(negedge ref_clk);
      read_status(status);
      check(status[CAL_FAIL] && !out_en, "still failed after a TARGET write");
      write_ok(CTRL, 32'h0, "disable");
      repeat (4) @(negedge ref_clk);
    end
    ffdac_unit_ratio = unit_fitted;
    start_up(16, "cal_after_bounds");
  endtask

  task automatic glide_9_to_8(input int p);
    begin_case("glide_9_to_8");
    retarget(9, "glide_9_to_8");
    begin_case("glide_9_to_8");
    check(stop_fits(int'(band), 8), $sformatf("band %0d holds N = 8 with the guard", band));
    write_ok(PROFILE + 8'(4 * p), profile_word(8, RATE), "profile with stop 8");
    ramp(p, 8, RATE, "glide_9_to_8");
  endtask

  // SCENARIOS
  task automatic typical();
    reset_state();
    rejections_idle();
    write_ok(PROFILE + 8'h0, profile_word(13, RATE), "profile 0");
    write_ok(PROFILE + 8'h4, profile_word(15, RATE), "profile 1");
    write_ok(PROFILE + 8'h8, profile_word(14, 2 * RATE), "profile 2");

    start_up(16, "startup_n16");
    go_rejections(16);
    write_ok(PROFILE + 8'hC, profile_word(13, RATE / 2), "profile 3");
    lol_enabled();

    // every profile down and up
    ramp(1, 15, RATE, "profile1_down");
    ramp(0, 13, RATE, "profile0_down");
    ramp(2, 14, 2 * RATE, "profile2_up");
    ramp(3, 13, RATE / 2, "profile3_down");
    ramp(1, 15, RATE, "profile1_up");
    ramp(2, 14, 2 * RATE, "profile2_down");
    retarget(12, "target_write_enabled");
    ramp(0, 13, RATE, "profile0_up");
    retarget(12, "target_write_enabled_again");
    ramp(3, 13, RATE / 2, "profile3_up");
    busy_writes(1, 0, 15);

    reset_mid_ramp(2);

    start_up(12, "startup_n12");
    write_ok(PROFILE + 8'h0, profile_word(16, RATE), "profile 0 to 16");
    lol_during_ramp(0, 16);
    ramp(0, 16, RATE, "full_glide_up");
    write_ok(PROFILE + 8'h4, profile_word(12, RATE), "profile 1 to 12");
    lol_after_down_ramp(1, 12);

    glide_9_to_8(3);

    begin_case("startup_n8");
    write_ok(CTRL, 32'h0, "disable");
    repeat (4) @(negedge ref_clk);
    check(!out_en && ctrlforce && hold, "disable gates the output and holds the detector");
    start_up(8, "startup_n8");
    begin_case("reject_go_other_band");
    begin
      int outside;
      outside = stop_outside(int'(band), 12, 16);
      check(outside > 0, $sformatf("band %0d holds the whole glide, so the recalibration rule cannot be tried", band));
      if (outside > 0) begin
        write_ok(PROFILE + 8'h0, profile_word(outside, RATE), "profile 0 inside the glide band");
        expect_reject(CTRL, 32'h9, $sformatf("go to %0d after recalibration to band %0d", outside, band));
      end
    end
  endtask

  task automatic corner_tables();
    write_ok(PROFILE + 8'h0, profile_word(12, RATE), "profile 0");
    write_ok(PROFILE + 8'h4, profile_word(16, RATE), "profile 1");
    start_up(16, "startup_n16");
    lol_enabled();
    ramp(0, 12, RATE, "glide_800_to_600");
    ramp(1, 16, RATE, "glide_600_to_800");
    retarget(8, "target_write_n8");
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no scenario given (+scenario=NAME)");
    wait (params_loaded);
    supply = pll_model_pkg::vdd;
    $display("scenario %s on the %s parameters", scenario, corner);
    repeat (3) @(negedge ref_clk);
    rst_n_async = 1'b1;
    repeat (4) @(negedge ref_clk);
    in_reset = 1'b0;

    if (scenario == "typical")       typical();
    else if (scenario == "corner")   corner_tables();
    else if (scenario == "cal_fail") calibration_fails();
    else if (scenario == "cal_bounds") calibration_bounds();
    else $fatal(1, "unknown scenario %s", scenario);

    begin_case("whole_run");
    check(shortest_period >= MIN_PERIOD, $sformatf("shortest clk_out period %.3f ns", shortest_period));
    check(gate_violations == 0, $sformatf("%0d changes within two cycles of out_en falling", gate_violations));
    check(u_core.violations() == 0, $sformatf("%0d model range assertions", u_core.violations()));

    foreach (failing_cases[i]) $display("failing case %s", failing_cases[i]);
    $display("run ended at %.1f us", $realtime * 1.0e-3);
    $display("checks %0d failed %0d", passes + failures, failures);
    $finish;
  end

  // Every run is bounded in simulated time, and a run that reaches the bound
  // ends without its summary line, which the runner counts as a broken run.
  initial begin
    #(3.0e6);
    $display("simulated time limit reached in case %s", case_name);
    $fatal(1, "time limit");
  end

endmodule
