`timescale 1ns/1ps

module tb_mash11;

  localparam int M = 1 << 24;
  localparam int LONG_RUN = 1 << 16;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              freeze = 1'b1;
  logic [23:0]       frac = '0;
  logic signed [2:0] mod_out;
  int                expected [16];
  `include "checks.svh"

  mash11 dut (.clk(clk), .rst_n(rst_n), .freeze(freeze), .frac(frac), .mod_out(mod_out));

  always #10 clk = ~clk;


  // restart the modulator from cleared residues with a new input
  task automatic restart(input logic [23:0] value);
    @(negedge clk);
    freeze = 1'b1;
    frac = value;
    @(negedge clk);
    freeze = 1'b0;
  endtask

  // FIRST OUTPUTS AGAINST HAND-WORKED SEQUENCES
  task automatic known_sequence(input logic [23:0] value);
    int got [16];
    bit ok = 1'b1;
    restart(value);
    for (int k = 0; k < 16; k++) begin
      @(negedge clk);
      got[k] = mod_out;
      if (got[k] != expected[k]) ok = 1'b0;
    end
    if (!ok) begin
      $write("frac %h got", value);
      foreach (got[k]) $write(" %0d", got[k]);
      $write("\n");
    end
    check(ok, $sformatf("known sequence for frac %h", value));
  endtask

  // MEAN, RANGE AND RUNNING ERROR OVER A LONG RUN
  // The running sum of the output less the input one cycle behind must stay
  // strictly inside one count, because it is the divider phase in VCO periods.
  task automatic long_run(input logic [23:0] value);
    longint sum = 0;
    real    running, worst = 0.0, mean;
    bit     in_range = 1'b1;
    restart(value);
    for (int k = 1; k <= LONG_RUN; k++) begin
      @(negedge clk);
      if (mod_out < -1 || mod_out > 2) in_range = 1'b0;
      sum += mod_out;
      running = real'(sum) - real'(k - 1) * real'(value) / real'(M);
      if (running < 0.0) running = -running;
      if (running > worst) worst = running;
    end
    mean = real'(sum) / real'(LONG_RUN);
    check(in_range, $sformatf("output inside -1..+2 for frac %h", value));
    check(worst < 1.0, $sformatf("running error %f under one count for frac %h", worst, value));
    check(mean - real'(value) / real'(M) < 2.0 / LONG_RUN && real'(value) / real'(M) - mean < 2.0 / LONG_RUN,
          $sformatf("mean %.9f for frac %.9f", mean, real'(value) / real'(M)));
  endtask

  // FREEZE
  task automatic freeze_holds_zero();
    bit ok = 1'b1;
    restart(24'hABCDEF);
    repeat (37) @(negedge clk);
    freeze = 1'b1;
    repeat (2) @(negedge clk);
    repeat (64) begin
      @(negedge clk);
      if (mod_out != 0) ok = 1'b0;
    end
    frac = '0;
    freeze = 1'b0;
    repeat (64) begin
      @(negedge clk);
      if (mod_out != 0) ok = 1'b0;
    end
    check(ok, "freeze clears the residues and holds zero");
  endtask

  // RESET
  task automatic reset_clears();
    bit ok = 1'b1;
    restart(24'h555555);
    repeat (11) @(negedge clk);
    rst_n = 1'b0;
    #1;
    if (mod_out !== 3'sd0) ok = 1'b0;
    @(negedge clk);
    frac = '0;
    rst_n = 1'b1;
    repeat (16) begin
      @(negedge clk);
      if (mod_out !== 3'sd0) ok = 1'b0;
    end
    check(ok, "reset clears the output at once");
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    expected = '{0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1};
    known_sequence(24'h800000);
    expected = '{0, 0, 0, 1, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0, 1, 0};
    known_sequence(24'h400000);
    expected = '{0, 0, 2, 0, 1, 1, 0, 2, 0, 0, 2, 0, 1, 1, 0, 2};
    known_sequence(24'hC00000);
    expected = '{0, 0, 0, 1, 1, -1, 1, 1, -1, 1, 1, -1, 1, 1, -1, 1};
    known_sequence(24'h555555);

    long_run(24'h000000);
    long_run(24'h000001);
    long_run(24'h000100);
    long_run(24'h0147AE);
    long_run(24'h555555);
    long_run(24'h800000);
    long_run(24'hABCDEF);
    long_run(24'hFEB852);
    long_run(24'hFFFF00);
    long_run(24'hFFFFFF);

    freeze_holds_zero();
    reset_clears();

    if (failed != 0) $fatal(1);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
