// PLL controller on the 50 MHz reference.
module pll_ctrl (
    input  logic        clk,              // reference
    input  logic        rst_n_async,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // pll_core
    input  logic        div,
    input  logic        wide,
    output logic [4:0]  ratio,            // launched on the falling edge
    output logic [1:0]  band,
    output logic        hold,
    output logic        ctrlforce,
    output logic [1:0]  ctrlforce_sel,
    output logic [5:0]  ffcode,
    output logic        ffsign,
    output logic        ffen,
    output logic        out_en,
    output logic        core_rst_n
);

  localparam int WIDTH = 14;
  localparam int RAMP_GUARD = 125;        // 2.5 us of count-only judging after a ramp

  logic             rst_n;
  logic [WIDTH-1:0] count;
  logic             enable, retarget, running, cal_done, cal_fail;
  logic             locked, lost, lock_enable, count_only;
  logic [11:0]      table_fast [4];
  logic [11:0]      table_slow [4];
  logic [4:0]       target_n;
  logic             target_load;
  logic [4:0]       target_value;
  logic             go;
  logic [4:0]       go_stop;
  logic [23:0]      go_rate;
  logic [11:0]      ff_gain [4];
  logic             ratio_load;
  logic [4:0]       ratio_n;
  logic             ramp_busy, ramp_rising, ramp_done;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [28:0]      n_value;          // only the integer part sets the feed-forward code
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0]       ramp_start, ramp_stop;
  logic [10:0]      ramp_rate;
  logic [6:0]       guard_count;
  logic             lost_in_ramp;

  assign core_rst_n = rst_n;

  // RESET AND DIVIDER COUNT
  reset_sync u_reset (.clk(clk), .rst_n_async(rst_n_async), .rst_n(rst_n));

  edge_counter #(.WIDTH(WIDTH)) u_count (.clk(clk), .rst_n(rst_n), .div(div), .count(count));

  // REGISTERS
  ctrl_regs u_regs (
      .clk          (clk),
      .rst_n        (rst_n),
      .psel         (psel),
      .penable      (penable),
      .pwrite       (pwrite),
      .paddr        (paddr),
      .pwdata       (pwdata),
      .prdata       (prdata),
      .pready       (pready),
      .pslverr      (pslverr),
      .running      (running),
      .cal_done     (cal_done),
      .cal_fail     (cal_fail),
      .ramp_busy    (ramp_busy),
      .band         (band),
      .table_fast   (table_fast),
      .table_slow   (table_slow),
      .lol_event    (lost),
      .target_load  (target_load),
      .target_value (target_value),
      .enable       (enable),
      .target_n     (target_n),
      .retarget     (retarget),
      .go           (go),
      .go_stop      (go_stop),
      .go_rate      (go_rate),
      .ff_gain      (ff_gain)
  );

  // SEQUENCER
  ctrl_sequencer #(.WIDTH(WIDTH)) u_sequencer (
      .clk           (clk),
      .rst_n         (rst_n),
      .enable        (enable),
      .retarget      (retarget),
      .target_n      (target_n),
      .count         (count),
      .locked        (locked),
      .lost          (lost),
      .out_en        (out_en),
      .hold          (hold),
      .ctrlforce     (ctrlforce),
      .ctrlforce_sel (ctrlforce_sel),
      .band          (band),
      .ratio_load    (ratio_load),
      .ratio_n       (ratio_n),
      .lock_enable   (lock_enable),
      .running       (running),
      .cal_done      (cal_done),
      .cal_fail      (cal_fail),
      .table_fast    (table_fast),
      .table_slow    (table_slow)
  );

  // LOCK DETECTION
  lock_detect #(.WIDTH(WIDTH)) u_lock (
      .clk        (clk),
      .rst_n      (rst_n),
      .enable     (lock_enable),
      .count      (count),
      .wide       (wide),
      .count_only (count_only),
      .locked     (locked),
      .lost       (lost)
  );

  // RAMP BOOKKEEPING
  // A ramp that ends settles TARGET at its stop. A ramp cut short by loss of
  // lock relocks at the lower of its start and stop, which every supply state
  // along the ramp supports.
  assign lost_in_ramp = lost && ramp_busy;
  assign target_load  = (ramp_done && running) || lost_in_ramp;
  assign target_value = lost_in_ramp ? (ramp_start < ramp_stop ? ramp_start : ramp_stop) : ramp_stop;
  assign count_only   = ramp_busy || guard_count != '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ramp_start  <= 5'd16;
      ramp_stop   <= 5'd16;
      ramp_rate   <= '0;
      guard_count <= '0;
    end else begin
      // Rates above 0.016 of N a cycle are refused, so bits 23 to 19 of an accepted rate are zero.
      if (go) begin
        ramp_start <= target_n;
        ramp_stop  <= go_stop;
        ramp_rate  <= go_rate[18:8];
      end
      if (ramp_busy || go)         guard_count <= 7'(RAMP_GUARD);
      else if (guard_count != '0) guard_count <= guard_count - 1'b1;
    end
  end

  // RAMP AND MODULATOR
  ramp_accum #(.RESET_N(5'd16)) u_ramp (
      .clk       (clk),
      .rst_n     (rst_n),
      .load      (ratio_load),
      .settled_n (ratio_n),
      .start     (go),
      .stop_n    (go_stop),
      .rate      (go_rate),
      .busy      (ramp_busy),
      .rising    (ramp_rising),
      .done      (ramp_done),
      .n_value   (n_value),
      .ratio     (ratio)
  );

  // FEED-FORWARD
  ff_code u_ff (
      .clk       (clk),
      .rst_n     (rst_n),
      .busy      (ramp_busy),
      .rising    (ramp_rising),
      .n_integer (n_value[28:24]),
      .rate      (ramp_rate),
      .gain      (ff_gain[band]),
      .code      (ffcode),
      .sign      (ffsign),
      .enable    (ffen)
  );

endmodule
