// Closed loop in integer mode with a reference phase modulated by a sine stepped in frequency.
`timescale 1ns/1fs

module phase_modulation_tb;
  import pll_model_pkg::*;

  localparam int  SEGMENTS = 64;
  localparam real PI = 3.14159265358979;

  logic       ref_clk = 1'b0;
  logic [4:0] ratio;
  logic [1:0] band;
  logic       hold = 1'b1;
  logic       ctrlforce = 1'b1;
  logic       clk_out, div, wide;
  real        supply = 0.0;
  real        ground = 0.0;

  // SWEEP FROM THE BENCH
  string sweep_path, edges_path;
  int    segments = 0;
  real   segment_start [SEGMENTS];   // s
  real   segment_hertz [SEGMENTS];
  real   segment_phase [SEGMENTS];   // rad at the segment's start
  real   amplitude, stop;
  int    ratio_value, band_value;

  task automatic read_sweep();
    int    fd, fields;
    string line;
    real   start, hertz;
    fd = $fopen(sweep_path, "r");
    if (fd == 0) $fatal(1, "sweep file %s cannot be read", sweep_path);
    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%f %f", start, hertz);
      if (fields <= 0) continue;
      if (fields != 2) $fatal(1, "sweep line '%s' is not a start and a frequency", line);
      if (segments == SEGMENTS) $fatal(1, "sweep holds more than %0d segments", SEGMENTS);
      if (segments > 0 && start <= segment_start[segments-1]) $fatal(1, "sweep segments out of order");
      segment_start[segments] = start;
      segment_hertz[segments] = hertz;
      segment_phase[segments] = segments == 0 ? 0.0 : carried_phase(segments - 1, start);
      segments++;
    end
    $fclose(fd);
    if (segments == 0) $fatal(1, "sweep file %s holds no segment", sweep_path);
  endtask

  // The phase runs on across a change of frequency, so a segment that ends on a half
  // cycle hands on both the value and the slope of the modulation.
  function automatic real carried_phase(input int index, input real instant);
    real phase;
    phase = segment_phase[index] + 2.0 * PI * segment_hertz[index] * (instant - segment_start[index]);
    return phase - 2.0 * PI * $floor(phase / (2.0 * PI));
  endfunction

  function automatic real modulation(input real nominal);
    int index;
    index = -1;
    for (int i = 0; i < segments; i++) if (nominal >= segment_start[i]) index = i;
    if (index < 0) return 0.0;
    return amplitude * $cos(carried_phase(index, nominal));
  endfunction

  // LOOP
  pll_core_model u_core (
      .\ref (ref_clk),
      .ratio4(ratio[4]), .ratio3(ratio[3]), .ratio2(ratio[2]), .ratio1(ratio[1]), .ratio0(ratio[0]),
      .b1(band[1]), .b0(band[0]), .hold(hold), .\force (ctrlforce), .sel1(1'b0), .sel0(1'b1),
      .ffcode5(1'b0), .ffcode4(1'b0), .ffcode3(1'b0), .ffcode2(1'b0), .ffcode1(1'b0), .ffcode0(1'b0),
      .ffsign(1'b0), .ffen(1'b0), .out_en(1'b1), .rst_n(1'b1),
      .clk_out(clk_out), .div(div), .wide(wide), .vdd(supply), .vss(ground)
  );

  // EDGE LOG
  int edges_log;

  always @(posedge ref_clk) $fdisplay(edges_log, "0,%.3f", $realtime * 1.0e3);
  always @(posedge div) $fdisplay(edges_log, "1,%.3f", $realtime * 1.0e3);

  // REFERENCE
  // Edges are placed on the nominal grid plus the modulation, computed from the
  // nominal instant so that the grid itself never drifts.
  real period;
  initial begin
    real nominal, edge_time;
    int  k;
    wait (params_loaded);
    period = 1.0 / fref;
    k = 1;
    forever begin
      nominal = real'(k) * period;
      edge_time = nominal + modulation(nominal);
      #(seconds_to_ns(edge_time) - $realtime);
      ref_clk = 1'b1;
      #(seconds_to_ns(0.5 * period));
      ref_clk = 1'b0;
      k++;
    end
  end

  // SEQUENCE
  initial begin
    if (!$value$plusargs("sweep=%s", sweep_path)) $fatal(1, "no sweep file given (+sweep=FILE)");
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "no edge log given (+edges=FILE)");
    if (!$value$plusargs("ratio=%d", ratio_value)) $fatal(1, "no ratio given (+ratio=N)");
    if (!$value$plusargs("band=%d", band_value)) $fatal(1, "no band given (+band=B)");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no amplitude given (+amplitude=S)");
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "no stop time given (+stop=S)");
    ratio = 5'(ratio_value);
    band = 2'(band_value);
    read_sweep();
    edges_log = $fopen(edges_path, "w");
    if (edges_log == 0) $fatal(1, "cannot write %s", edges_path);
    $fdisplay(edges_log, "kind,time_ps");

    wait (params_loaded);
    supply = pll_model_pkg::vdd;
    #(seconds_to_ns(4.0 / fref));

    // The detector is released just after a reference edge, so the first
    // comparison starts with the divider behind.
    @(posedge ref_clk);
    ctrlforce = 1'b0;
    #1;
    hold = 1'b0;

    #(seconds_to_ns(stop) - $realtime);
    $fclose(edges_log);
    if (u_core.violations() != 0) $fatal(1, "%0d model assertions failed", u_core.violations());
    $display("phase modulation run ended at %.3f us", $realtime * 1.0e-3);
    $finish;
  end

endmodule
