// Output clock gate with a synchronised enable and an immediate stop.
`timescale 1ns/1fs

module outgate_model (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    input  logic div,
    output logic clk_out
);

  logic on_div, on_clk, gate;

  always @(posedge div or negedge en or negedge rst_n) begin
    if (!en || !rst_n) on_div <= 1'b0;
    else               on_div <= 1'b1;
  end

  always @(posedge clk or negedge en or negedge rst_n) begin
    if (!en || !rst_n) on_clk <= 1'b0;
    else               on_clk <= on_div;
  end

  // kit clock gate: the latch is open while clk is low
  always @* if (!clk) gate = on_clk && en && rst_n;

  initial begin
    on_div = 1'b0;
    on_clk = 1'b0;
    gate = 1'b0;
  end

  assign clk_out = clk && gate;

endmodule
