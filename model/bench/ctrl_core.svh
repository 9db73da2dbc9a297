// Register map, controller and core model on one APB bus, and the bus tasks, for testbenches that drive ref_clk and rst_n_async.
  // REGISTER MAP
  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] TARGET = 8'h04;
  localparam logic [7:0] STATUS = 8'h08;
  localparam logic [7:0] FF_CAL = 8'h0C;
  localparam logic [7:0] BAND_TABLE = 8'h10;
  localparam logic [7:0] PROFILE = 8'h30;
  localparam logic [7:0] FF_GAIN = 8'h40;

  // STATUS BITS
  localparam int LOCK = 0;
  localparam int LOL = 1;
  localparam int CAL_DONE = 2;
  localparam int CAL_FAIL = 3;
  localparam int RAMP_BUSY = 4;
  localparam int REJECTED = 5;

  // BUS AND CORE SIGNALS
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        div, wide, hold, ctrlforce, ffsign, ffen, out_en, core_rst_n, clk_out;
  logic [4:0]  ratio;
  logic [1:0]  band, ctrlforce_sel;
  logic [5:0]  ffcode;
  real         supply = 0.0;
  real         ground = 0.0;

  // CONTROLLER AND CORE
  pll_ctrl u_ctrl (
      .clk(ref_clk), .rst_n_async(rst_n_async),
      .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
      .prdata(prdata), .pready(pready), .pslverr(pslverr),
      .div(div), .wide(wide), .ratio(ratio), .band(band), .hold(hold), .ctrlforce(ctrlforce),
      .ctrlforce_sel(ctrlforce_sel), .ffcode(ffcode), .ffsign(ffsign), .ffen(ffen), .out_en(out_en),
      .core_rst_n(core_rst_n)
  );

  pll_core_model u_core (
      .\ref (ref_clk),
      .ratio4(ratio[4]), .ratio3(ratio[3]), .ratio2(ratio[2]), .ratio1(ratio[1]), .ratio0(ratio[0]),
      .b1(band[1]), .b0(band[0]), .hold(hold), .\force (ctrlforce),
      .sel1(ctrlforce_sel[1]), .sel0(ctrlforce_sel[0]),
      .ffcode5(ffcode[5]), .ffcode4(ffcode[4]), .ffcode3(ffcode[3]), .ffcode2(ffcode[2]),
      .ffcode1(ffcode[1]), .ffcode0(ffcode[0]), .ffsign(ffsign), .ffen(ffen), .out_en(out_en),
      .rst_n(core_rst_n), .clk_out(clk_out), .div(div), .wide(wide), .vdd(supply), .vss(ground)
  );

  // APB
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output bit error);
    @(negedge ref_clk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge ref_clk);
    penable = 1'b1;
    #1;
    error = pslverr;
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge ref_clk);
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(negedge ref_clk);
    penable = 1'b1;
    #1;
    data = prdata;
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  // OUTPUT GATE
  task automatic wait_out_en(input int cycles, output bit ok);
    int n = 0;
    while (out_en !== 1'b1 && n < cycles) begin
      @(negedge ref_clk);
      n++;
    end
    ok = out_en === 1'b1;
  endtask
