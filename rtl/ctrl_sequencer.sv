// Start-up sequencer with band search, feed-forward calibration, band choice, lock wait and gated relock.
module ctrl_sequencer #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             retarget,       // accepted TARGET write or relock after a lost ramp
    input  logic [4:0]       target_n,
    input  logic [WIDTH-1:0] count,
    input  logic             locked,
    input  logic             lost,
    output logic             out_en,
    output logic             hold,
    output logic             ctrlforce,
    output logic [1:0]       ctrlforce_sel,
    output logic [1:0]       band,
    output logic             ratio_load,     // settle the ramp accumulator at ratio_n
    output logic [4:0]       ratio_n,
    output logic             lock_enable,
    output logic             running,        // locked with the output enabled
    output logic             cal_done,
    output logic             cal_fail,
    output logic [11:0]      table_fast [4],
    output logic [11:0]      table_slow [4],
    output logic             push,           // ffdac on at the calibration code
    output logic             push_sign,
    output logic             gain_valid,     // gain_reading belongs to gain_band since the last search
    output logic [1:0]       gain_band,
    output logic [11:0]      gain_reading
);

  localparam logic [1:0] TAP_LOW = 2'b00;
  localparam logic [1:0] TAP_MID = 2'b01;
  localparam logic [1:0] TAP_HIGH = 2'b10;

  // Timings in reference cycles.
  localparam int BIAS_CYCLES = 128;
  localparam int PRESET_CYCLES = 32;
  localparam int SETTLE_CYCLES = 32;
  localparam int COUNT_CYCLES = 1024;
  localparam int APPLY_CYCLES = 32;
  localparam int GATE_CYCLES = 2;
  localparam int LOCK_TIMEOUT = 4096;
  localparam int DWELL_CYCLES = 256;
  localparam int PUSH_CYCLES = 128;

  // Counts at N = 16 over COUNT_CYCLES: 800 MHz is 1024 and 600 MHz is 768.
  localparam logic [4:0]  CAL_HIGH_N = 5'd16;
  localparam logic [4:0]  CAL_LOW_N = 5'd12;
  localparam logic [12:0] READING_MIN = 13'd128;
  localparam logic [12:0] READING_MAX = 13'd768;

  typedef enum logic [4:0] {
    IDLE,
    GATE,
    BIAS,
    PRESET,
    SETTLE,
    MEASURE,
    SELECT,
    APPLY,
    WAIT_LOCK,
    LOCKED,
    FAIL,
    CAL_APPLY,
    CAL_LOCK,
    CAL_DWELL,
    CAL_PUSH,
    CAL_SETTLE,
    CAL_COUNT
  } state_t;

  typedef enum logic [1:0] {
    TO_IDLE,
    TO_SEARCH,
    TO_SELECT
  } resume_t;

  state_t      state;
  resume_t     resume;
  logic [12:0] timer, step_cycles;
  logic        step_done, stopped;
  logic        at_high_end;
  logic [WIDTH-1:0] count_start;
  logic [WIDTH-1:0] measured;
  logic [11:0] measured_clipped;
  logic [1:0]  chosen_band;
  logic        chosen_found, chosen_glides;
  logic [4:0]  select_n;
  logic        cal_pending;    // a search has ended and the glide band is not yet calibrated
  logic        cal_at_high;    // first point, locked at 800 MHz
  logic        cal_held;
  logic        gain_failed;
  logic [11:0] count_high;
  logic [12:0] reading;
  logic        reading_ok;

  assign measured         = count - count_start;
  assign measured_clipped = measured > WIDTH'(12'hFFF) ? 12'hFFF : measured[11:0];
  assign lock_enable      = state == WAIT_LOCK || state == LOCKED || state == CAL_LOCK || state == CAL_DWELL;
  assign running          = state == LOCKED;
  assign hold             = ctrlforce || cal_held;
  assign select_n         = cal_pending ? CAL_HIGH_N : target_n;

  band_select u_select (
      .table_fast (table_fast),
      .table_slow (table_slow),
      .target_n   (select_n),
      .band       (chosen_band),
      .found      (chosen_found),
      .glides     (chosen_glides)
  );

  // CALIBRATION READING
  // The frequency change of both pushes in counts, (1024 - count_high) + (count_low - 768).
  // Each count after a push must also lie inside the band's table, so that vctrl stayed in the window.
  assign reading    = 13'(measured_clipped) - 13'(count_high) + 13'd256;
  assign reading_ok = count_high < 12'd1024 && count_high >= table_slow[gain_band]
                      && measured_clipped > 12'd768 && measured_clipped <= table_fast[gain_band]
                      && reading >= READING_MIN && reading <= READING_MAX;

  // STEP LENGTHS
  always_comb begin
    case (state)
      GATE:                 step_cycles = 13'(GATE_CYCLES);
      BIAS:                 step_cycles = 13'(BIAS_CYCLES);
      PRESET:               step_cycles = 13'(PRESET_CYCLES);
      SETTLE, CAL_SETTLE:   step_cycles = 13'(SETTLE_CYCLES);
      MEASURE, CAL_COUNT:   step_cycles = 13'(COUNT_CYCLES);
      APPLY, CAL_APPLY:     step_cycles = 13'(APPLY_CYCLES);
      CAL_DWELL:            step_cycles = 13'(DWELL_CYCLES);
      CAL_PUSH:             step_cycles = 13'(PUSH_CYCLES);
      default:              step_cycles = 13'(LOCK_TIMEOUT);
    endcase
  end

  assign step_done = timer == step_cycles - 1'b1;

  // Clearing enable returns to IDLE at once from every open-loop step. The
  // closed-loop steps leave through GATE.
  assign stopped = !enable && state != IDLE && state != GATE && state != WAIT_LOCK && state != LOCKED;

  // STATE MACHINE
  // Every way out of a closed loop passes through GATE, so that the output
  // gate has closed before band, ratio or force move.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      resume        <= TO_IDLE;
      timer         <= '0;
      at_high_end   <= 1'b0;
      count_start   <= '0;
      out_en        <= 1'b0;
      ctrlforce     <= 1'b1;
      ctrlforce_sel <= TAP_MID;
      band          <= 2'd3;
      ratio_load    <= 1'b0;
      ratio_n       <= 5'd16;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      cal_pending   <= 1'b0;
      cal_at_high   <= 1'b0;
      cal_held      <= 1'b0;
      gain_failed   <= 1'b0;
      push          <= 1'b0;
      push_sign     <= 1'b0;
      gain_valid    <= 1'b0;
      gain_band     <= '0;
      gain_reading  <= '0;
      count_high    <= '0;
      for (int b = 0; b < 4; b++) begin
        table_fast[b] <= '0;
        table_slow[b] <= '0;
      end
    end else begin
      ratio_load <= 1'b0;
      timer      <= timer + 1'b1;

      if (stopped) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            ctrlforce     <= 1'b1;
            ctrlforce_sel <= TAP_MID;
            cal_held      <= 1'b0;
            push          <= 1'b0;
            if (enable) begin
              state <= BIAS;
              timer <= '0;
            end
          end

          GATE: begin
            if (step_done) begin
              timer <= '0;
              case (resume)
                TO_SEARCH: state <= PRESET;
                TO_SELECT: state <= SELECT;
                default:   state <= IDLE;
              endcase
              if (resume == TO_IDLE || resume == TO_SEARCH) begin
                ctrlforce     <= 1'b1;
                ctrlforce_sel <= TAP_MID;
              end
            end
          end

          BIAS: begin
            if (step_done) begin
              state <= PRESET;
              timer <= '0;
            end
          end

          PRESET: begin
            if (step_done) begin
              state         <= SETTLE;
              timer         <= '0;
              cal_done      <= 1'b0;
              cal_fail      <= 1'b0;
              gain_failed   <= 1'b0;
              gain_valid    <= 1'b0;
              band          <= 2'd3;
              at_high_end   <= 1'b0;
              ctrlforce_sel <= TAP_LOW;
              ratio_n       <= 5'd16;
              ratio_load    <= 1'b1;
            end
          end

          // band search, slowest band first, low end then high end
          SETTLE: begin
            if (step_done) begin
              state       <= MEASURE;
              timer       <= '0;
              count_start <= count;
            end
          end

          MEASURE: begin
            if (step_done) begin
              timer <= '0;
              if (at_high_end) table_slow[band] <= measured_clipped;
              else             table_fast[band] <= measured_clipped;
              if (at_high_end && band == 2'd0) begin
                state       <= SELECT;
                cal_pending <= 1'b1;
              end else begin
                state         <= SETTLE;
                at_high_end   <= !at_high_end;
                ctrlforce_sel <= at_high_end ? TAP_LOW : TAP_HIGH;
                if (at_high_end) band <= band - 1'b1;
              end
            end
          end

          // The search's first SELECT picks the glide band for the calibration, or
          // goes on without one when no band holds the whole glide.
          SELECT: begin
            timer <= '0;
            if (cal_pending) begin
              cal_pending <= 1'b0;
              if (chosen_found && chosen_glides) begin
                state         <= CAL_APPLY;
                band          <= chosen_band;
                gain_band     <= chosen_band;
                cal_at_high   <= 1'b1;
                ctrlforce     <= 1'b1;
                ctrlforce_sel <= TAP_MID;
                ratio_n       <= CAL_HIGH_N;
                ratio_load    <= 1'b1;
              end
            end else if (!chosen_found) begin
              state         <= FAIL;
              cal_done      <= 1'b1;
              cal_fail      <= 1'b1;
              ctrlforce     <= 1'b1;
              ctrlforce_sel <= TAP_MID;
            end else begin
              state         <= APPLY;
              cal_done      <= 1'b1;
              cal_fail      <= 1'b0;
              band          <= chosen_band;
              ctrlforce     <= 1'b1;
              ctrlforce_sel <= TAP_MID;
              ratio_n       <= target_n;
              ratio_load    <= 1'b1;
            end
          end

          APPLY: begin
            if (step_done) begin
              state     <= WAIT_LOCK;
              timer     <= '0;
              ctrlforce <= 1'b0;
            end
          end

          WAIT_LOCK: begin
            if (!enable || retarget || step_done) begin
              state <= GATE;
              timer <= '0;
              if (!enable)       resume <= TO_IDLE;
              else if (retarget) resume <= TO_SELECT;
              else               resume <= TO_SEARCH;
            end else if (locked) begin
              state  <= LOCKED;
              out_en <= 1'b1;
            end
          end

          LOCKED: begin
            if (!enable || retarget || lost) begin
              state  <= GATE;
              timer  <= '0;
              out_en <= 1'b0;
              if (!enable) resume <= TO_IDLE;
              else         resume <= TO_SELECT;
            end
          end

          FAIL: begin
            if (retarget && !gain_failed) state <= SELECT;
          end

          // FEED-FORWARD CALIBRATION
          // Lock in the glide band at one end of the glide, hold the detector, push
          // vctrl with ffdac towards the other end and count the frequency reached.
          // The first point starts at 800 MHz and sources, the second at 600 MHz and sinks.
          CAL_APPLY: begin
            if (step_done) begin
              state     <= CAL_LOCK;
              timer     <= '0;
              ctrlforce <= 1'b0;
            end
          end

          CAL_LOCK: begin
            if (locked) begin
              state <= CAL_DWELL;
              timer <= '0;
            end else if (step_done) begin
              state         <= FAIL;
              cal_done      <= 1'b1;
              cal_fail      <= 1'b1;
              gain_failed   <= 1'b1;
              ctrlforce     <= 1'b1;
              ctrlforce_sel <= TAP_MID;
            end
          end

          CAL_DWELL: begin
            if (step_done) begin
              state     <= CAL_PUSH;
              timer     <= '0;
              cal_held  <= 1'b1;
              push      <= 1'b1;
              push_sign <= cal_at_high;
            end
          end

          CAL_PUSH: begin
            if (step_done) begin
              state      <= CAL_SETTLE;
              timer      <= '0;
              push       <= 1'b0;
              ratio_n    <= CAL_HIGH_N;
              ratio_load <= 1'b1;
            end
          end

          CAL_SETTLE: begin
            if (step_done) begin
              state       <= CAL_COUNT;
              timer       <= '0;
              count_start <= count;
            end
          end

          CAL_COUNT: begin
            if (step_done) begin
              timer         <= '0;
              cal_held      <= 1'b0;
              ctrlforce     <= 1'b1;
              ctrlforce_sel <= TAP_MID;
              if (cal_at_high) begin
                state       <= CAL_APPLY;
                cal_at_high <= 1'b0;
                count_high  <= measured_clipped;
                ratio_n     <= CAL_LOW_N;
                ratio_load  <= 1'b1;
              end else if (reading_ok) begin
                state        <= SELECT;
                gain_valid   <= 1'b1;
                gain_reading <= reading[11:0];
              end else begin
                state        <= FAIL;
                cal_done     <= 1'b1;
                cal_fail     <= 1'b1;
                gain_failed  <= 1'b1;
                gain_reading <= reading[11:0];
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
