// Lock and loss-of-lock detector from divider edge counts and the detector's wide flag.
module lock_detect #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,       // loop closed, judging
    input  logic [WIDTH-1:0] count,        // divider edges, reference domain
    input  logic             wide,
    input  logic             count_only,   // ramp running or just ended
    output logic             locked,
    output logic             lost          // one-cycle pulse, then locked stays low
);

  localparam int WINDOW = 32;
  localparam int GOOD_WINDOWS = 4;
  localparam int QUIET_CYCLES = 64;
  localparam int WIDE_CYCLES = 8;

  logic             wide_sample;
  logic [4:0]       window_cycle;
  logic [WIDTH-1:0] window_start;
  logic [WIDTH-1:0] edges;
  logic [2:0]       good_count;
  logic [6:0]       quiet_count;
  logic [3:0]       wide_count;
  logic             window_end, window_good, window_bad;

  // WIDE FLAG ON THE FALLING EDGE
  // The flag changes just after the rising edge, when the detector's pulse ends,
  // so it is taken half a period later.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) wide_sample <= 1'b0;
    else        wide_sample <= wide;
  end

  // WINDOW COUNT
  assign edges       = count - window_start;
  assign window_end  = window_cycle == 5'(WINDOW - 1);
  assign window_good = edges >= WIDTH'(WINDOW - 1) && edges <= WIDTH'(WINDOW + 1);
  assign window_bad  = edges <= WIDTH'(WINDOW - 2) || edges >= WIDTH'(WINDOW + 2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_cycle <= '0;
      window_start <= '0;
      good_count   <= '0;
      quiet_count  <= '0;
      wide_count   <= '0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else if (!enable) begin
      window_cycle <= '0;
      window_start <= count;
      good_count   <= '0;
      quiet_count  <= '0;
      wide_count   <= '0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else begin
      lost <= 1'b0;

      // window judgement
      window_cycle <= window_cycle + 1'b1;
      if (window_end) begin
        window_start <= count;
        if (window_good && good_count != 3'(GOOD_WINDOWS)) good_count <= good_count + 1'b1;
        else if (!window_good) good_count <= '0;
      end

      // wide runs
      if (wide_sample) begin
        quiet_count <= '0;
        if (wide_count != 4'(WIDE_CYCLES)) wide_count <= wide_count + 1'b1;
      end else begin
        wide_count <= '0;
        if (quiet_count != 7'(QUIET_CYCLES)) quiet_count <= quiet_count + 1'b1;
      end

      // lock and loss of lock
      if (!locked) begin
        locked <= good_count == 3'(GOOD_WINDOWS) && quiet_count == 7'(QUIET_CYCLES);
      end else if ((window_end && window_bad) || (!count_only && wide_count == 4'(WIDE_CYCLES))) begin
        locked <= 1'b0;
        lost   <= 1'b1;
      end
    end
  end

endmodule
