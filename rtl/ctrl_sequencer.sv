// Start-up sequencer with band search, band choice, lock wait and gated relock.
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
    output logic [11:0]      table_slow [4]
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

  typedef enum logic [3:0] {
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
    FAIL
  } state_t;

  typedef enum logic [1:0] {
    TO_IDLE,
    TO_SEARCH,
    TO_SELECT
  } resume_t;

  state_t      state;
  resume_t     resume;
  logic [12:0] timer;
  logic        at_high_end;
  logic [WIDTH-1:0] count_start;
  logic [WIDTH-1:0] measured;
  logic [11:0] measured_clipped;
  logic [1:0]  chosen_band;
  logic        chosen_found;

  assign measured         = count - count_start;
  assign measured_clipped = measured > WIDTH'(12'hFFF) ? 12'hFFF : measured[11:0];
  assign lock_enable      = state == WAIT_LOCK || state == LOCKED;
  assign running          = state == LOCKED;
  assign hold             = ctrlforce;

  band_select u_select (
      .table_fast (table_fast),
      .table_slow (table_slow),
      .target_n   (target_n),
      .band       (chosen_band),
      .found      (chosen_found)
  );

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
      for (int b = 0; b < 4; b++) begin
        table_fast[b] <= '0;
        table_slow[b] <= '0;
      end
    end else begin
      ratio_load <= 1'b0;
      timer      <= timer + 1'b1;

      case (state)
        IDLE: begin
          ctrlforce     <= 1'b1;
          ctrlforce_sel <= TAP_MID;
          if (enable) begin
            state <= BIAS;
            timer <= '0;
          end
        end

        GATE: begin
          if (timer == 13'(GATE_CYCLES - 1)) begin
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
          if (!enable) begin
            state <= IDLE;
          end else if (timer == 13'(BIAS_CYCLES - 1)) begin
            state <= PRESET;
            timer <= '0;
          end
        end

        PRESET: begin
          if (!enable) begin
            state <= IDLE;
          end else if (timer == 13'(PRESET_CYCLES - 1)) begin
            state         <= SETTLE;
            timer         <= '0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            band          <= 2'd3;
            at_high_end   <= 1'b0;
            ctrlforce_sel <= TAP_LOW;
            ratio_n       <= 5'd16;
            ratio_load    <= 1'b1;
          end
        end

        // band search, slowest band first, low end then high end
        SETTLE: begin
          if (!enable) begin
            state <= IDLE;
          end else if (timer == 13'(SETTLE_CYCLES - 1)) begin
            state       <= MEASURE;
            timer       <= '0;
            count_start <= count;
          end
        end

        MEASURE: begin
          if (!enable) begin
            state <= IDLE;
          end else if (timer == 13'(COUNT_CYCLES - 1)) begin
            timer <= '0;
            if (at_high_end) table_slow[band] <= measured_clipped;
            else             table_fast[band] <= measured_clipped;
            if (at_high_end && band == 2'd0) begin
              state <= SELECT;
            end else begin
              state         <= SETTLE;
              at_high_end   <= !at_high_end;
              ctrlforce_sel <= at_high_end ? TAP_LOW : TAP_HIGH;
              if (at_high_end) band <= band - 1'b1;
            end
          end
        end

        SELECT: begin
          timer <= '0;
          if (!enable) begin
            state <= IDLE;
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
          if (!enable) begin
            state <= IDLE;
          end else if (timer == 13'(APPLY_CYCLES - 1)) begin
            state     <= WAIT_LOCK;
            timer     <= '0;
            ctrlforce <= 1'b0;
          end
        end

        WAIT_LOCK: begin
          if (!enable || retarget || timer == 13'(LOCK_TIMEOUT - 1)) begin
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
          if (!enable) begin
            state <= IDLE;
          end else if (retarget) begin
            state <= SELECT;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
