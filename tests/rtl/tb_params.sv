`timescale 1ns/1ps

module tb_params;
  import pll_model_pkg::*;

  string path;

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file given (+params=FILE)");
    load_params(path);
    $display("read %s: corner %s, c1 %g F, band 0 from %g to %g Hz, glide band %0d",
             path, corner, c1, vco_f[0][0], vco_f[0][POINTS-1], glide_band);
    $finish;
  end

endmodule
