// Band choice for a settled N from the band table.
module band_select (
    input  logic [11:0] table_fast [4],    // count at the window's low end, fastest
    input  logic [11:0] table_slow [4],    // count at the window's high end
    input  logic [4:0]  target_n,
    output logic [1:0]  band,
    output logic        found,
    output logic        glides             // target inside the glide, and a band holds all of it
);

  // One count is 0.78125 MHz, so N = 1 is exactly 64 counts and 20 MHz rounds down to 25.
  localparam logic [12:0] COUNTS_PER_N = 13'd64;
  localparam logic [12:0] GUARD = 13'd25;
  localparam logic [12:0] GLIDE_LOW = 13'd768;     // 600 MHz
  localparam logic [12:0] GLIDE_HIGH = 13'd1024;   // 800 MHz

  logic [12:0] target;
  logic [12:0] fast [4];
  logic [12:0] slow [4];
  logic [3:0]  holds, holds_glide;
  logic [12:0] glide_margin [4];
  logic [13:0] distance [4];
  logic        glide_target;

  assign target       = 13'(target_n) * COUNTS_PER_N;
  assign glide_target = target_n >= 5'd12 && target_n <= 5'd16;
  assign glides       = glide_target && holds_glide != 4'b0000;

  // RANGE OF EACH BAND
  always_comb begin
    for (int b = 0; b < 4; b++) begin
      fast[b]         = {1'b0, table_fast[b]};
      slow[b]         = {1'b0, table_slow[b]};
      holds[b]        = target + GUARD <= fast[b] && slow[b] + GUARD <= target;
      holds_glide[b]  = GLIDE_HIGH + GUARD <= fast[b] && slow[b] + GUARD <= GLIDE_LOW;
      glide_margin[b] = (fast[b] - GLIDE_HIGH < GLIDE_LOW - slow[b]) ? fast[b] - GLIDE_HIGH : GLIDE_LOW - slow[b];
      distance[b]     = ({1'b0, fast[b]} + {1'b0, slow[b]} > {target, 1'b0})
                        ? {1'b0, fast[b]} + {1'b0, slow[b]} - {target, 1'b0}
                        : {target, 1'b0} - {1'b0, fast[b]} - {1'b0, slow[b]};
    end
  end

  // CHOICE
  // Bands are scanned from the slowest, and a tie keeps the slower band.
  always_comb begin
    band  = 2'd3;
    found = 1'b0;
    if (glides) begin
      for (int b = 3; b >= 0; b--) begin
        if (holds_glide[b] && (!found || glide_margin[b] > glide_margin[band])) begin
          band  = 2'(b);
          found = 1'b1;
        end
      end
    end else begin
      for (int b = 3; b >= 0; b--) begin
        if (holds[b] && (!found || distance[b] < distance[band])) begin
          band  = 2'(b);
          found = 1'b1;
        end
      end
    end
  end

endmodule
