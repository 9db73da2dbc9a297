.subckt d2s_beh inp inn clk_div clk_out vdd vss
.param transition=25m

* COMPARATOR
* Both outputs are high while inn is above inp, as in the transistor converter.
bclk_div clk_div vss v = v(vdd,vss)*0.5*(1+tanh((v(inn,vss)-v(inp,vss))/{transition}))
bclk_out clk_out vss v = v(vdd,vss)*0.5*(1+tanh((v(inn,vss)-v(inp,vss))/{transition}))
.ends d2s_beh
