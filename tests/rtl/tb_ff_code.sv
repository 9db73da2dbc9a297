`timescale 1ns/1ps

module tb_ff_code;

  localparam int PUSH_CODE = 32;
  localparam int LONG_RUN = 1024;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        busy = 1'b0;
  logic        rising = 1'b1;
  logic [4:0]  n_integer = 5'd16;
  logic [7:0]  n_fraction = '0;
  logic [10:0] rate = '0;
  logic [11:0] gain = '0;
  logic        push = 1'b0;
  logic        push_sign = 1'b0;
  logic [5:0]  code;
  logic        sign, enable;
  int          expected [16];
  `include "checks.svh"

  ff_code #(.PUSH_CODE(6'(PUSH_CODE))) dut (
      .clk(clk), .rst_n(rst_n), .busy(busy), .rising(rising), .n_integer(n_integer), .n_fraction(n_fraction),
      .rate(rate), .gain(gain), .push(push), .push_sign(push_sign), .code(code), .sign(sign), .enable(enable)
  );

  always #10 clk = ~clk;


  // EXACT PRODUCT
  function automatic int power_of(input int n);
    if (n < 7 || n > 17) return 0;
    return int'($floor(4096.0 / (real'(n) ** 1.5) + 0.5));
  endfunction

  function automatic real exact_code(input int g, input int n, input int f, input int r);
    real table_value, value;
    table_value = real'(power_of(n)) - real'(f) / 256.0 * real'(power_of(n) - power_of(n + 1));
    value = real'(g) * table_value * real'(r) / 2097152.0;
    return value > 63.0 ? 63.0 : value;
  endfunction

  // RAMP STEPS
  // The code for inputs set at one falling edge is launched two falling edges later.
  task automatic start_ramp(input int g, input int n, input int f, input int r, input bit up);
    @(negedge clk);
    gain = 12'(g);
    n_integer = 5'(n);
    n_fraction = 8'(f);
    rate = 11'(r);
    rising = up;
    busy = 1'b1;
    @(negedge clk);
    @(negedge clk);
    #1;
  endtask

  task automatic stop_ramp();
    @(negedge clk);
    busy = 1'b0;
    repeat (3) @(negedge clk);
    #1;
  endtask

  // FIRST CODES AGAINST HAND-WORKED SEQUENCES
  // Gain 1024 at N = 16 with rate 524 asks for 16.375 codes, which from a
  // residue of one half is 16 17 16 17 16 16 17 16 and repeats.
  task automatic known_sequence(input int g, input int n, input int f, input int r, input string what);
    int got [16];
    bit ok = 1'b1;
    start_ramp(g, n, f, r, 1'b1);
    for (int k = 0; k < 16; k++) begin
      got[k] = int'(code);
      if (got[k] != expected[k] || enable !== 1'b1 || sign !== 1'b0) ok = 1'b0;
      @(negedge clk);
      #1;
    end
    if (!ok) begin
      $write("%s got", what);
      foreach (got[k]) $write(" %0d", got[k]);
      $write("\n");
    end
    check(ok, $sformatf("known sequence, %s", what));
    stop_ramp();
    check(code == 6'd0 && enable == 1'b0, $sformatf("code 0 and DAC off after the ramp, %s", what));
  endtask

  // MEAN AND RUNNING CHARGE OVER A LONG RUN
  // The running sum of codes may differ from the product, truncated to 1/256
  // of a code, by half a code at most, and the mean must meet the exact product.
  task automatic long_run(input int g, input int n, input int f, input int r, input bit up);
    longint sum = 0;
    real    wanted, truncated, running, worst = 0.0, mean;
    bit     steady = 1'b1;
    wanted = exact_code(g, n, f, r);
    truncated = $floor(wanted * 256.0) / 256.0;
    start_ramp(g, n, f, r, up);
    for (int k = 1; k <= LONG_RUN; k++) begin
      sum += code;
      if (enable !== 1'b1 || sign !== !up) steady = 1'b0;
      if (real'(code) < $floor(wanted) || real'(code) > $floor(wanted) + 1.0) steady = 1'b0;
      running = real'(sum) - real'(k) * truncated;
      if (running < 0.0) running = -running;
      if (running > worst) worst = running;
      @(negedge clk);
      #1;
    end
    stop_ramp();
    mean = real'(sum) / real'(LONG_RUN);
    check(steady, $sformatf("DAC on, sign %0d and codes next to %.4f for gain %0d, N %0d + %0d/256, rate %0d",
                            !up, wanted, g, n, f, r));
    check(worst <= 0.5, $sformatf("running charge error %.4f codes for %.4f codes", worst, wanted));
    check(mean - wanted < 0.005 && wanted - mean < 0.005,
          $sformatf("mean code %.5f against %.5f for gain %0d, N %0d + %0d/256, rate %0d", mean, wanted, g, n, f, r));
  endtask

  // CLIPPING
  task automatic clipped();
    bit ok = 1'b1;
    start_ramp(4095, 8, 0, 2047, 1'b0);
    repeat (64) begin
      if (code != 6'd63) ok = 1'b0;
      @(negedge clk);
      #1;
    end
    stop_ramp();
    check(ok, "a product above 63 codes holds 63");
  endtask

  // N MOVES WITH THE RATIO WORD
  // 24 codes at N = 12 + 64/256, then 21.19 at 13 + 64/256.
  task automatic alignment();
    bit ok = 1'b1;
    start_ramp(1024, 12, 64, 512, 1'b1);
    repeat (4) @(negedge clk);
    n_integer = 5'd13;
    #1;
    if (code != 6'd24) ok = 1'b0;
    @(negedge clk);
    #1;
    if (code != 6'd24) ok = 1'b0;
    @(negedge clk);
    #1;
    if (code != 6'd21 && code != 6'd22) ok = 1'b0;
    stop_ramp();
    check(ok, "code moves two falling edges after N");
  endtask

  // CALIBRATION PUSH
  task automatic pushes();
    bit ok = 1'b1;
    for (int s = 0; s < 2; s++) begin
      @(negedge clk);
      push = 1'b1;
      push_sign = s[0];
      @(negedge clk);
      #1;
      repeat (40) begin
        if (code != 6'(PUSH_CODE) || enable !== 1'b1 || sign !== s[0]) ok = 1'b0;
        @(negedge clk);
        #1;
      end
      push = 1'b0;
      @(negedge clk);
      #1;
      if (code != 6'd0 || enable !== 1'b0) ok = 1'b0;
    end
    check(ok, "a push holds the whole push code with its sign, then the DAC is off");
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    #1;
    check(code == 6'd0 && enable == 1'b0, "DAC off after reset");

    expected = '{16, 17, 16, 17, 16, 16, 17, 16, 16, 17, 16, 17, 16, 16, 17, 16};
    known_sequence(1024, 16, 0, 524, "16.375 codes");
    known_sequence(1024, 16, 0, 524, "16.375 codes again");
    expected = '{13, 13, 12, 13, 13, 13, 12, 13, 13, 13, 12, 13, 13, 13, 12, 13};
    known_sequence(1024, 12, 64, 272, "12.75 codes a quarter of the way from N = 12 to 13");

    long_run(649, 16, 0, 524, 1'b1);
    long_run(649, 12, 0, 524, 1'b0);
    long_run(649, 13, 77, 524, 1'b1);
    long_run(1061, 14, 200, 524, 1'b0);
    long_run(441, 15, 255, 1048, 1'b1);
    long_run(744, 9, 31, 262, 1'b0);
    long_run(3, 16, 0, 1, 1'b1);

    clipped();
    alignment();
    pushes();

    if (failed != 0) $fatal(1);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
