// APB register block with the profile copy and every write check.
module ctrl_regs #(
    parameter logic [47:0] FF_GAIN_RESET = {12'd514, 12'd627, 12'd649, 12'd744}   // bands 3 to 0
) (
    input  logic        clk,
    input  logic        rst_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // sequencer and ramp
    input  logic        running,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        ramp_busy,
    input  logic [1:0]  band,
    input  logic [11:0] table_fast [4],
    input  logic [11:0] table_slow [4],
    input  logic        gain_valid,
    input  logic [1:0]  gain_band,
    input  logic [11:0] gain_reading,
    input  logic        lol_event,
    input  logic        target_load,     // ramp ended or relock after a lost ramp
    input  logic [4:0]  target_value,
    output logic        enable,
    output logic [4:0]  target_n,
    output logic        retarget,
    output logic        go,
    output logic [4:0]  go_stop,
    output logic [23:0] go_rate,
    output logic [11:0] ff_gain [4]
);

  localparam logic [7:0] ADDR_CTRL = 8'h00;
  localparam logic [7:0] ADDR_TARGET = 8'h04;
  localparam logic [7:0] ADDR_STATUS = 8'h08;
  localparam logic [7:0] ADDR_FF_CAL = 8'h0C;

  localparam logic [4:0]  N_MIN = 5'd8;
  localparam logic [4:0]  N_MAX = 5'd16;
  localparam logic [12:0] GUARD = 13'd25;          // 20 MHz in whole counts
  localparam logic [23:0] RATE_MAX = 24'd268436;   // 0.016 of N a cycle, 40 MHz/us, rounded up

  logic [1:0]  profile_select;
  logic [1:0]  active_profile;
  logic [4:0]  profile_stop [4];
  logic [23:0] profile_rate [4];
  logic        lol_sticky, rejected;

  logic        write, read;
  logic [1:0]  index;
  logic [1:0]  table_band;
  logic [11:0] table_word;
  logic        at_table, at_profile, at_gain, mapped;
  logic [1:0]  chosen;
  logic [4:0]  chosen_stop;
  logic [23:0] chosen_rate;
  logic [12:0] stop_count, band_fast, band_slow;
  logic        profile_fits, go_fits, ctrl_ok, target_ok, profile_ok, gain_ok, write_ok;

  assign write      = psel && penable && pwrite;
  assign read       = psel && !pwrite;
  assign index      = paddr[3:2];
  assign table_band = 2'((paddr - 8'h10) >> 3);
  assign table_word = paddr[2] ? table_slow[table_band] : table_fast[table_band];
  assign at_table   = paddr[1:0] == 2'b00 && paddr >= 8'h10 && paddr <= 8'h2C;
  assign at_profile = paddr[7:4] == 4'h3 && paddr[1:0] == 2'b00;
  assign at_gain    = paddr[7:4] == 4'h4 && paddr[1:0] == 2'b00;
  assign mapped     = paddr == ADDR_CTRL || paddr == ADDR_TARGET || paddr == ADDR_STATUS || paddr == ADDR_FF_CAL
                      || at_table || at_profile || at_gain;
  assign pready     = 1'b1;

  // WRITE CHECKS
  assign chosen      = pwdata[2:1];
  assign chosen_stop = profile_stop[chosen];
  assign chosen_rate = profile_rate[chosen];
  assign stop_count  = 13'({chosen_stop, 6'b000000});
  assign band_fast   = {1'b0, table_fast[band]};
  assign band_slow   = {1'b0, table_slow[band]};

  assign profile_fits = pwdata[4:0] >= N_MIN && pwdata[4:0] <= N_MAX && pwdata[7:5] == 3'b000
                        && pwdata[31:8] != '0 && pwdata[31:8] <= RATE_MAX;
  assign go_fits      = running && pwdata[0]
                        && chosen_stop >= N_MIN && chosen_stop <= N_MAX && chosen_stop != target_n
                        && chosen_rate != '0 && chosen_rate <= RATE_MAX
                        && stop_count + GUARD <= band_fast && band_slow + GUARD <= stop_count;
  assign ctrl_ok      = !ramp_busy && pwdata[31:4] == '0 && (!pwdata[3] || go_fits);
  assign target_ok    = !ramp_busy && pwdata >= 32'(N_MIN) && pwdata <= 32'(N_MAX);
  assign profile_ok   = profile_fits && !(ramp_busy && paddr[3:2] == active_profile);
  assign gain_ok      = pwdata[31:12] == '0;

  always_comb begin
    write_ok = 1'b0;
    if (paddr == ADDR_CTRL)        write_ok = ctrl_ok;
    else if (paddr == ADDR_TARGET) write_ok = target_ok;
    else if (paddr == ADDR_STATUS) write_ok = 1'b1;
    else if (at_profile)           write_ok = profile_ok;
    else if (at_gain)              write_ok = gain_ok;
  end

  assign pslverr = psel && penable && (pwrite ? !write_ok : !mapped);

  // READ
  always_comb begin
    prdata = '0;
    if (read) begin
      if (paddr == ADDR_CTRL)        prdata = {28'd0, 1'b0, profile_select, enable};
      else if (paddr == ADDR_TARGET) prdata = {27'd0, target_n};
      else if (paddr == ADDR_STATUS) prdata = {22'd0, band, 2'b00, rejected, ramp_busy, cal_fail, cal_done,
                                               lol_sticky, running};
      else if (paddr == ADDR_FF_CAL) prdata = {17'd0, gain_valid, gain_band, gain_reading};
      else if (at_table)             prdata = {20'd0, table_word};
      else if (at_profile)           prdata = {profile_rate[index], 3'b000, profile_stop[index]};
      else if (at_gain)              prdata = {20'd0, ff_gain[index]};
    end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      profile_select <= '0;
      active_profile <= '0;
      target_n       <= N_MAX;
      lol_sticky     <= 1'b0;
      rejected       <= 1'b0;
      retarget       <= 1'b0;
      go             <= 1'b0;
      go_stop        <= N_MAX;
      go_rate        <= '0;
      for (int p = 0; p < 4; p++) begin
        profile_stop[p] <= N_MAX;
        profile_rate[p] <= '0;
        ff_gain[p]      <= FF_GAIN_RESET[12*p +: 12];
      end
    end else begin
      retarget <= 1'b0;
      go       <= 1'b0;
      if (lol_event) lol_sticky <= 1'b1;
      if (target_load) target_n <= target_value;

      if (write && !write_ok) begin
        rejected <= 1'b1;
      end else if (write) begin
        if (paddr == ADDR_CTRL) begin
          enable         <= pwdata[0];
          profile_select <= pwdata[2:1];
          if (pwdata[3]) begin
            go             <= 1'b1;
            go_stop        <= chosen_stop;
            go_rate        <= chosen_rate;
            active_profile <= chosen;
          end
        end else if (paddr == ADDR_TARGET) begin
          target_n <= pwdata[4:0];
          retarget <= enable && pwdata[4:0] != target_n;
        end else if (paddr == ADDR_STATUS) begin
          if (pwdata[1]) lol_sticky <= 1'b0;
          if (pwdata[5]) rejected <= 1'b0;
        end else if (at_profile) begin
          profile_stop[index] <= pwdata[4:0];
          profile_rate[index] <= pwdata[31:8];
        end else if (at_gain) begin
          ff_gain[index] <= pwdata[11:0];
        end
      end
    end
  end

endmodule
