// Gray counter of divider edges, synchronised into the reference domain as a binary count.
module edge_counter #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             rst_n,     // reference domain, released synchronously
    input  logic             div,
    output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary_div, gray_div;
  logic [WIDTH-1:0] gray_meta, gray_sync;

  // DIVIDER DOMAIN
  // Reset is released without regard to the divider clock, which at worst loses
  // the first edge, and every user of the count takes differences.
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      binary_div <= '0;
      gray_div   <= '0;
    end else begin
      binary_div <= binary_div + 1'b1;
      gray_div   <= (binary_div + 1'b1) ^ ((binary_div + 1'b1) >> 1);
    end
  end

  // SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray_div;
      gray_sync <= gray_meta;
    end
  end

  // GRAY TO BINARY
  for (genvar i = 0; i < WIDTH; i++) begin : g_binary
    assign count[i] = ^gray_sync[WIDTH-1:i];
  end

endmodule
