// Ramp accumulator that glides the divider ratio from a settled N to a stop N through the MASH.
module ramp_accum #(
    parameter logic [4:0] RESET_N = 5'd16
) (
    input  logic        clk,
    input  logic        rst_n,       // released synchronously by the parent
    input  logic        load,        // settle at settled_n, ends a running ramp
    input  logic [4:0]  settled_n,
    input  logic        start,
    input  logic [4:0]  stop_n,
    input  logic [23:0] rate,        // magnitude in 2^-24 of N per reference cycle
    output logic        busy,
    output logic        rising,      // direction of the running ramp
    output logic        done,
    output logic [28:0] n_value,     // unsigned 5.24
    output logic [4:0]  ratio        // launched on the falling edge
);

  localparam int FRAC_BITS = 24;
  localparam int LATENCY = 2;        // reference cycles from frac to mod_out

  logic [4:0]        stop_latched;
  logic [23:0]       rate_latched;
  logic [28:0]       stop_value;
  logic [29:0]       n_up, n_down;
  logic              reached;
  logic              busy_d;
  logic [4:0]        int_delay [LATENCY];
  logic signed [2:0] mod_out;

  // NEXT STEP AND END TEST
  // The step is a magnitude and the direction comes from the stop, so a
  // ramp always heads towards its stop and always ends.
  assign stop_value = {stop_latched, {FRAC_BITS{1'b0}}};
  assign n_up       = {1'b0, n_value} + {6'b0, rate_latched};
  assign n_down     = {1'b0, n_value} - {6'b0, rate_latched};
  assign reached    = rising ? (n_up >= {1'b0, stop_value})
                             : (n_down[29] || (n_down[28:0] <= stop_value));

  // ACCUMULATOR
  // A start with a zero rate or a stop equal to N ends at once with N unchanged.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_value      <= {RESET_N, {FRAC_BITS{1'b0}}};
      stop_latched <= RESET_N;
      rate_latched <= '0;
      rising       <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (load) begin
        n_value <= {settled_n, {FRAC_BITS{1'b0}}};
        busy    <= 1'b0;
      end else if (busy) begin
        if (reached) begin
          n_value <= stop_value;
          busy    <= 1'b0;
          done    <= 1'b1;
        end else begin
          n_value <= rising ? n_up[28:0] : n_down[28:0];
        end
      end else if (start) begin
        if (rate == '0 || stop_n == n_value[28:24]) begin
          done <= 1'b1;
        end else begin
          stop_latched <= stop_n;
          rate_latched <= rate;
          rising       <= stop_n > n_value[28:24];
          busy         <= 1'b1;
        end
      end
    end
  end

  // INTEGER DELAY
  // The integer part waits as long as the fraction spends in the modulator,
  // otherwise the ratio jumps by one for a cycle at every integer crossing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      int_delay[0] <= RESET_N;
      int_delay[1] <= RESET_N;
      busy_d       <= 1'b0;
    end else begin
      int_delay[0] <= n_value[28:24];
      int_delay[1] <= int_delay[0];
      busy_d       <= busy;
    end
  end

  // MODULATOR
  // Freeze waits one cycle after busy falls so that the last fraction
  // still reaches the output before the residues are cleared.
  mash11 #(.WIDTH(FRAC_BITS)) u_mash (
      .clk     (clk),
      .rst_n   (rst_n),
      .freeze  (!(busy || busy_d)),
      .frac    (n_value[FRAC_BITS-1:0]),
      .mod_out (mod_out)
  );

  // RATIO WORD
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio <= RESET_N;
    end else begin
      ratio <= int_delay[LATENCY-1] + {{2{mod_out[2]}}, mod_out};
    end
  end

endmodule
