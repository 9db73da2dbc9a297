`timescale 1ns/1ps

module tb_ramp_accum;

  localparam real ONE = 16777216.0;        // 2^24
  localparam int  FULL_RAMP_RATE = 134218; // 4 / 500 of N per cycle, rounded up
  localparam int  TIMEOUT = 20000;

  logic        clk = 1'b0;
  logic        rst_n_async = 1'b0;
  logic        rst_n;
  logic        load = 1'b0;
  logic [4:0]  settled_n = 5'd12;
  logic        start = 1'b0;
  logic [4:0]  stop_n = 5'd12;
  logic [23:0] rate = '0;
  logic        busy, rising, done;
  logic [28:0] n_value;
  logic [4:0]  ratio;

  `include "checks.svh"
  real history [3];
  real running = 0.0;
  real worst = 0.0;
  int  ratio_low = 31;
  int  ratio_high = 0;
  bit  launch_ok = 1'b1;

  reset_sync u_reset (.clk(clk), .rst_n_async(rst_n_async), .rst_n(rst_n));

  ramp_accum #(.RESET_N(5'd16)) dut (
      .clk(clk), .rst_n(rst_n), .load(load), .settled_n(settled_n), .start(start),
      .stop_n(stop_n), .rate(rate), .busy(busy), .rising(rising), .done(done), .n_value(n_value), .ratio(ratio)
  );

  always #10 clk = ~clk;


  // RUNNING PHASE ERROR
  // The word launched after rising edge k must carry N from edge k-2. The sum
  // of the word less that N is the divider phase in VCO periods.
  always @(posedge clk) begin
    #1;
    history[2] = history[1];
    history[1] = history[0];
    history[0] = real'(n_value) / ONE;
  end

  always @(negedge clk) begin
    #1;
    running += real'(ratio) - history[2];
    if (running > worst) worst = running;
    if (-running > worst) worst = -running;
    if (ratio < ratio_low) ratio_low = ratio;
    if (ratio > ratio_high) ratio_high = ratio;
  end

  // WORD LAUNCH EDGE
  always @(ratio) if (rst_n === 1'b1 && clk !== 1'b0) launch_ok = 1'b0;

  task automatic settle_at(input logic [4:0] value);
    @(negedge clk);
    settled_n = value;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    repeat (6) @(negedge clk);
    #2;
    running = 0.0;
    worst = 0.0;
    ratio_low = 31;
    ratio_high = 0;
  endtask

  task automatic pulse_start(input logic [4:0] stop_value, input logic [23:0] rate_value);
    @(negedge clk);
    stop_n = stop_value;
    rate = rate_value;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // ONE RAMP, COUNTED FROM THE START EDGE TO THE DONE PULSE
  task automatic ramp(input logic [4:0] from, input logic [4:0] to, input logic [23:0] step,
                      input int cycles_expected, input string name);
    int  cycles = 0;
    bit  stays = 1'b1;
    real bound;
    bit  heading;
    settle_at(from);
    pulse_start(to, step);
    heading = busy && (rising == (to > from));
    while (!done && cycles < TIMEOUT) begin
      @(negedge clk);
      cycles++;
    end
    repeat (8) @(negedge clk);
    for (int k = 0; k < 16; k++) begin
      @(negedge clk);
      if (ratio != to || n_value != {to, 24'h0} || busy) stays = 1'b0;
    end
    bound = worst;
    check(heading, $sformatf("%s heads towards its stop", name));
    check(cycles == cycles_expected, $sformatf("%s ends after %0d cycles, expected %0d", name, cycles, cycles_expected));
    check(stays, $sformatf("%s holds exactly N = %0d with the modulator frozen", name, to));
    check(bound < 1.0, $sformatf("%s running phase error %f inside one VCO period", name, bound));
    check(ratio_low >= ((from < to) ? from : to) - 1 && ratio_high <= ((from < to) ? to : from) + 2,
          $sformatf("%s words %0d..%0d", name, ratio_low, ratio_high));
  endtask

  // ZERO RATE OR NO DISTANCE
  task automatic empty_start(input logic [4:0] at, input logic [4:0] to, input logic [23:0] step, input string name);
    bit ok = 1'b1;
    int pulses = 0;
    settle_at(at);
    pulse_start(to, step);
    repeat (20) begin
      if (busy || n_value != {at, 24'h0} || ratio != at) ok = 1'b0;
      if (done) pulses++;
      @(negedge clk);
    end
    check(ok && pulses == 1, $sformatf("%s ends at once with N unchanged", name));
  endtask

  // LOAD DURING A RAMP
  task automatic abort_by_load();
    bit ok = 1'b1;
    settle_at(5'd12);
    pulse_start(5'd16, 24'(FULL_RAMP_RATE));
    repeat (100) @(negedge clk);
    if (!busy) ok = 1'b0;
    settled_n = 5'd14;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    repeat (40) begin
      if (busy || done || n_value != {5'd14, 24'h0}) ok = 1'b0;
      @(negedge clk);
    end
    if (ratio != 5'd14) ok = 1'b0;
    check(ok, "load ends a running ramp without a done pulse");
  endtask

  // RESET DURING A RAMP
  task automatic reset_mid_ramp();
    bit ok = 1'b1;
    settle_at(5'd12);
    pulse_start(5'd16, 24'(FULL_RAMP_RATE));
    repeat (57) @(negedge clk);
    #3;
    rst_n_async = 1'b0;
    #1;
    if (ratio !== 5'd16 || busy !== 1'b0 || n_value !== {5'd16, 24'h0}) ok = 1'b0;
    repeat (3) @(negedge clk);
    rst_n_async = 1'b1;
    repeat (10) @(negedge clk);
    if (ratio !== 5'd16 || busy !== 1'b0) ok = 1'b0;
    check(ok, "reset returns to N = 16 at once");
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n_async = 1'b1;
    repeat (3) @(negedge clk);
    check(ratio === 5'd16 && n_value === {5'd16, 24'h0} && !busy && !done, "reset state is N = 16, idle");

    // integer crossings, slow enough to sit near each integer
    ramp(5'd12, 5'd14, 24'h010000, 512, "crossing up 12 to 14");
    ramp(5'd14, 5'd12, 24'h010000, 512, "crossing down 14 to 12");
    ramp(5'd9, 5'd10, 24'h000400, 16384, "slow crossing 9 to 10");

    // 600 to 800 MHz and back in 10 us
    ramp(5'd12, 5'd16, 24'(FULL_RAMP_RATE), 500, "ramp 12 to 16");
    ramp(5'd16, 5'd12, 24'(FULL_RAMP_RATE), 500, "ramp 16 to 12");

    // a rate that does not divide the distance ends on the stop, not past it
    ramp(5'd8, 5'd16, 24'hC00000, 11, "fast ramp 8 to 16");
    ramp(5'd16, 5'd8, 24'hC00000, 11, "fast ramp 16 to 8");

    empty_start(5'd13, 5'd13, 24'h010000, "stop equal to N");
    empty_start(5'd13, 5'd15, 24'h000000, "zero rate");
    abort_by_load();
    reset_mid_ramp();

    check(launch_ok, "ratio word changes only on the falling edge");

    if (failed != 0) $fatal(1);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
