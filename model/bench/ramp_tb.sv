// Controller and core model through start-up, both glides, a retarget and a loss of lock.
`timescale 1ns/1fs

module ramp_tb;
  import pll_model_pkg::*;

  localparam int         RATE = 134218;        // 4/500 of N a reference cycle, 600 to 800 MHz in 10 us
  localparam int         LOW_N = 12;
  localparam int         HIGH_N = 16;
  localparam int         RETARGET_N = 14;
  localparam int         STARTUP_CYCLES = 15000;
  localparam int         RELOCK_CYCLES = 6000;
  localparam int         RAMP_CYCLES = 700;
  localparam real        SETTLED = 3000.0;     // ns held after each event, past the settling window
  localparam real        KICK = 0.06;          // V on vctrl and vbp

  logic        ref_clk = 1'b0;
  logic        rst_n_async = 1'b0;

  // The path is from the project root, where the model bench compiles.
  `include "model/bench/ctrl_core.svh"

  initial begin
    wait (params_loaded);
    forever begin
      #(seconds_to_ns(0.5 / fref));
      ref_clk = ~ref_clk;
    end
  end

  // LOGS
  string edges_path, events_path;
  int    edges_log, events_log;

  always @(posedge clk_out) $fdisplay(edges_log, "%.3f", $realtime * 1.0e3);

  task automatic event_mark(input string name);
    $fdisplay(events_log, "%s,%.3f", name, $realtime * 1.0e3);
  endtask

  // APB
  task automatic write_checked(input logic [7:0] address, input logic [31:0] data);
    bit error;
    apb_write(address, data, error);
    if (error) $fatal(1, "write of %h to %h refused", data, address);
  endtask

  // STEPS
  task automatic wait_enabled(input int cycles, input string what);
    bit ok;
    wait_out_en(cycles, ok);
    if (!ok) $fatal(1, "%s: output not enabled within %0d reference cycles", what, cycles);
    event_mark({what, "_enabled"});
  endtask

  task automatic glide(input int profile, input string name);
    logic [31:0] status;
    int          n = 0;
    event_mark({name, "_go"});
    write_checked(CTRL, 32'h9 | 32'(profile << 1));
    do begin
      apb_read(STATUS, status);
      n++;
    end while (status[RAMP_BUSY] && n < RAMP_CYCLES);
    if (status[RAMP_BUSY]) $fatal(1, "%s: ramp still busy after %0d reads", name, n);
    event_mark({name, "_done"});
    #(SETTLED);
  endtask

  // SEQUENCE
  initial begin
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "no edge log given (+edges=FILE)");
    if (!$value$plusargs("events=%s", events_path)) $fatal(1, "no event log given (+events=FILE)");
    edges_log = $fopen(edges_path, "w");
    events_log = $fopen(events_path, "w");
    if (edges_log == 0 || events_log == 0) $fatal(1, "cannot write the logs");
    $fdisplay(edges_log, "time_ps");
    $fdisplay(events_log, "event,time_ps");

    wait (params_loaded);
    supply = pll_model_pkg::vdd;
    repeat (3) @(negedge ref_clk);
    rst_n_async = 1'b1;
    repeat (4) @(negedge ref_clk);

    // START-UP AND BAND SEARCH
    write_checked(PROFILE + 8'h0, {24'(RATE), 3'b000, 5'(HIGH_N)});
    write_checked(PROFILE + 8'h4, {24'(RATE), 3'b000, 5'(LOW_N)});
    write_checked(TARGET, 32'(LOW_N));
    event_mark("start");
    write_checked(CTRL, 32'h1);
    wait_enabled(STARTUP_CYCLES, "start");
    #(SETTLED);

    glide(0, "up");
    glide(1, "down");

    // RETARGET WHILE ENABLED
    event_mark("retarget");
    write_checked(TARGET, 32'(RETARGET_N));
    repeat (4) @(negedge ref_clk);
    wait_enabled(RELOCK_CYCLES, "retarget");
    #(SETTLED);

    // LOSS OF LOCK
    // The kick raises vctrl and so slows the ring. A short period after it can then come
    // only from the controller's reaction, not from the kick itself.
    event_mark("kick");
    u_core.u_filter.disturb(KICK);
    repeat (400) begin
      @(negedge ref_clk);
      if (!out_en) break;
    end
    if (out_en) $fatal(1, "the disturbance did not gate the output");
    wait_enabled(RELOCK_CYCLES, "relock");
    #(SETTLED);

    event_mark("end");
    $fclose(edges_log);
    $fclose(events_log);
    if (u_core.violations() != 0) $fatal(1, "%0d model assertions failed", u_core.violations());
    $display("ramp scenario ended at %.3f us", $realtime * 1.0e-3);
    $finish;
  end

endmodule
