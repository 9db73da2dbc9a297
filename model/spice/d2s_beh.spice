.subckt d2s_beh inp inn clk_div clk_out vdd vss
.param transition=25m rdrive=1k cdrive=20f

* COMPARATOR
* Both outputs are high while inn is above inp, as in the transistor converter.
bcompare compare vss v = v(vdd,vss)*0.5*(1+tanh((v(inn,vss)-v(inp,vss))/{transition}))

* DRIVERS
* The RC sets edges of about 50 ps, so that the time grid resolves them.
rclk_div compare clk_div {rdrive}
cclk_div clk_div vss {cdrive}
rclk_out compare clk_out {rdrive}
cclk_out clk_out vss {cdrive}
.ends d2s_beh
