// Tristate phase-frequency detector with a reset delay, a dead zone, a hold input and the wide flag.
`timescale 1ns/1fs

module pfd_model
  import pll_model_pkg::*;
(
    input  logic ref_clk,
    input  logic div_clk,
    input  logic hold,
    output logic up,
    output logic dn,
    output logic wide
);

  logic ref_edge, div_edge;
  real  t_first;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    wide = 1'b0;
    ref_edge = 1'b0;
    div_edge = 1'b0;
  end

  // EDGES AND DEAD ZONE
  // The leading output rises one dead zone after its edge. A lagging edge
  // inside that time turns both on together, so no net charge moves.
  always @(posedge ref_clk) begin
    if (!hold && !ref_edge) begin
      ref_edge = 1'b1;
      if (div_edge) begin
        up = 1'b1;
        dn = 1'b1;
      end else begin
        t_first = $realtime;
        #(seconds_to_ns(pfd_dead_zone));
        if (ref_edge && !dn) up = 1'b1;
      end
    end
  end

  always @(posedge div_clk) begin
    if (!hold && !div_edge) begin
      div_edge = 1'b1;
      if (ref_edge) begin
        up = 1'b1;
        dn = 1'b1;
      end else begin
        t_first = $realtime;
        #(seconds_to_ns(pfd_dead_zone));
        if (div_edge && !up) dn = 1'b1;
      end
    end
  end

  // RESET PATH AND WIDE FLAG
  // The flag is latched when each pulse ends and holds until the next one ends.
  always @(posedge (up && dn)) begin
    #(seconds_to_ns(pfd_reset));
    wide = ($realtime - t_first) * 1.0e-9 > pfd_wide;
    up = 1'b0;
    dn = 1'b0;
    ref_edge = 1'b0;
    div_edge = 1'b0;
  end

  always @(posedge hold) begin
    up = 1'b0;
    dn = 1'b0;
    wide = 1'b0;
    ref_edge = 1'b0;
    div_edge = 1'b0;
  end

endmodule
