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
  localparam logic [47:0] DESIGN_SPAN = {12'd367, 12'd505, 12'd589, 12'd1176};   // bands 3 to 0, tt counts
  localparam logic [47:0] DESIGN_READING = {12'd388, 12'd318, 12'd307, 12'd268};  // bands 3 to 0
  localparam logic [5:0]  PUSH_CODE = 6'd32;
  localparam logic [11:0] UNITY = 12'd1024;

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
  logic [28:0]      n_value;          // the feed-forward code takes the top 13 bits
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0]       ramp_start, ramp_stop;
  logic [10:0]      ramp_rate;
  logic [11:0]      gain_scale [4];
  logic [11:0]      band_gain;
  logic [13:0]      scaled_gain;
  logic             cal_done_last, scale_busy;
  logic [1:0]       scale_band;
  logic [4:0]       scale_step;
  logic [21:0]      dividend;
  logic [11:0]      remainder, divisor;
  logic [12:0]      measured_span, trial;
  logic             push, push_sign, gain_valid, calibrated;
  logic [1:0]       gain_band;
  logic [11:0]      gain_reading, typical;
  logic [12:0]      divisor_next;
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
      .ff_gain      (ff_gain),
      .gain_valid   (gain_valid),
      .gain_band    (gain_band),
      .gain_reading (gain_reading)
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
      .table_slow    (table_slow),
      .push          (push),
      .push_sign     (push_sign),
      .gain_valid    (gain_valid),
      .gain_band     (gain_band),
      .gain_reading  (gain_reading)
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

  // FEED-FORWARD GAIN SCALE
  // Each band's FF_GAIN holds the gain at the band's typical span of counts
  // between the window ends. After every band search it is scaled by
  // typical span / measured span, because the ramp's charge follows 1/Kvco.
  // The calibrated glide band is scaled by typical reading / reading instead,
  // which also takes in C1, the ffdac unit and the main pump.
  assign measured_span = {1'b0, table_fast[scale_band]} - {1'b0, table_slow[scale_band]};
  assign calibrated    = gain_valid && scale_band == gain_band;
  assign divisor_next  = calibrated ? {1'b0, gain_reading} : measured_span;
  assign typical       = calibrated ? DESIGN_READING[12*scale_band +: 12] : DESIGN_SPAN[12*scale_band +: 12];
  assign trial         = {remainder, dividend[21]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_done_last <= 1'b0;
      scale_busy    <= 1'b0;
      scale_band    <= '0;
      scale_step    <= '0;
      dividend      <= '0;
      remainder     <= '0;
      divisor       <= '0;
      for (int b = 0; b < 4; b++) gain_scale[b] <= UNITY;
    end else begin
      cal_done_last <= cal_done;
      if (cal_done && !cal_done_last && !cal_fail) begin
        scale_busy <= 1'b1;
        scale_band <= '0;
        scale_step <= '0;
      end else if (scale_busy && scale_step == '0) begin
        divisor    <= divisor_next[11:0];
        dividend   <= 22'({typical, 10'd0} + 22'(divisor_next[12:1]));
        remainder  <= '0;
        scale_step <= 5'd1;
        if (divisor_next[12] || divisor_next == '0) begin
          gain_scale[scale_band] <= UNITY;
          scale_step             <= '0;
          scale_band             <= scale_band + 1'b1;
          scale_busy             <= scale_band != 2'd3;
        end
      end else if (scale_busy && scale_step <= 5'd22) begin
        remainder  <= trial >= {1'b0, divisor} ? 12'(trial - {1'b0, divisor}) : trial[11:0];
        dividend   <= {dividend[20:0], trial >= {1'b0, divisor}};
        scale_step <= scale_step + 1'b1;
      end else if (scale_busy) begin
        gain_scale[scale_band] <= dividend[21:12] != '0 ? 12'd4095 : dividend[11:0];
        scale_step             <= '0;
        scale_band             <= scale_band + 1'b1;
        scale_busy             <= scale_band != 2'd3;
      end
    end
  end

  assign scaled_gain = 14'((24'(ff_gain[band]) * 24'(gain_scale[band]) + 24'd512) >> 10);
  assign band_gain   = scaled_gain[13:12] != '0 ? 12'd4095 : scaled_gain[11:0];

  // FEED-FORWARD
  ff_code #(.PUSH_CODE(PUSH_CODE)) u_ff (
      .clk       (clk),
      .rst_n     (rst_n),
      .busy      (ramp_busy),
      .rising    (ramp_rising),
      .n_integer (n_value[28:24]),
      .n_fraction(n_value[23:16]),
      .rate      (ramp_rate),
      .gain      (band_gain),
      .push      (push),
      .push_sign (push_sign),
      .code      (ffcode),
      .sign      (ffsign),
      .enable    (ffen)
  );

endmodule
