`timescale 1ns/1ps

module tb_reset;

  logic        clk = 1'b0;
  logic        div = 1'b0;
  logic        rst_n_async = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic        wide = 1'b0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [4:0]  ratio;
  logic [1:0]  band, ctrlforce_sel;
  logic        hold, ctrlforce, ffsign, ffen, out_en, core_rst_n;
  logic [5:0]  ffcode;
  int          unknown = 0;

  pll_ctrl dut (
      .clk(clk), .rst_n_async(rst_n_async),
      .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
      .prdata(prdata), .pready(pready), .pslverr(pslverr),
      .div(div), .wide(wide), .ratio(ratio), .band(band), .hold(hold), .ctrlforce(ctrlforce),
      .ctrlforce_sel(ctrlforce_sel), .ffcode(ffcode), .ffsign(ffsign), .ffen(ffen), .out_en(out_en),
      .core_rst_n(core_rst_n)
  );

  // Count every output bit that is X or Z.
  task automatic count_unknown(input string when);
    logic [63:0] outputs;
    int          found;
    outputs = {prdata, pready, pslverr, ratio, band, hold, ctrlforce, ctrlforce_sel, ffcode, ffsign, ffen,
               out_en, core_rst_n};
    found = 0;
    for (int i = 0; i < 59; i++) if ($isunknown(outputs[i])) found++;
    if (found != 0) $display("%0d output bits unknown %s: %b", found, when, outputs[58:0]);
    unknown += found;
  endtask

  initial begin
    // reset asserted before any clock edge, so only the asynchronous paths act
    #1;
    rst_n_async = 1'b0;
    #1;
    count_unknown("after reset is asserted");

    fork
      forever #10 clk = ~clk;
      forever #6.5 div = ~div;
    join_none
    #95;
    count_unknown("with reset held over clock edges");

    rst_n_async = 1'b1;
    #2000;
    count_unknown("after reset is released");

    $display("unknown %0d", unknown);
    $finish;
  end

endmodule
