.subckt outgate_beh clk en rst_n div clk_out vdd vss
.param tedge=10p rdrive=500
.func on(x) {0.5*(1+tanh(x))}
.func level(node, supply) {on(40*(node/supply-0.5))}

* ENABLE AND CLOCK PHASES
benable enable vss v = level(v(en,vss),v(vdd,vss))*level(v(rst_n,vss),v(vdd,vss))
bdiv_low div_low vss v = on(40*(0.4-v(div,vss)/v(vdd,vss)))
bdiv_high div_high vss v = on(40*(v(div,vss)/v(vdd,vss)-0.6))
bclk_low clk_low vss v = on(40*(0.4-v(clk,vss)/v(vdd,vss)))
bclk_high clk_high vss v = on(40*(v(clk,vss)/v(vdd,vss)-0.6))

* SYNCHRONISER ON DIV
* Both synchronisers clear at once when the enable falls.
bfirst_master vss first_master i = {10f/tedge}*(v(div_low,vss)*(v(enable,vss)-v(first_master,vss))-(1-v(enable,vss))*v(first_master,vss))
cfirst_master first_master vss 10f
rfirst_master first_master vss 1g
bfirst vss first i = {10f/tedge}*(v(div_high,vss)*(v(first_master,vss)-v(first,vss))-(1-v(enable,vss))*v(first,vss))
cfirst first vss 10f
rfirst first vss 1g

* SYNCHRONISER ON CLK
bsecond_master vss second_master i = {10f/tedge}*(v(clk_low,vss)*(v(first,vss)-v(second_master,vss))-(1-v(enable,vss))*v(second_master,vss))
csecond_master second_master vss 10f
rsecond_master second_master vss 1g
bsecond vss second i = {10f/tedge}*(v(clk_high,vss)*(v(second_master,vss)-v(second,vss))-(1-v(enable,vss))*v(second,vss))
csecond second vss 10f
rsecond second vss 1g

* CLOCK GATE
* The gate latch is open only while clk is low, so a change never cuts a high phase short.
bgate vss gate i = {10f/tedge}*v(clk_low,vss)*(v(second,vss)-v(gate,vss))
cgate gate vss 10f
rgate gate vss 1g
bgated gated vss v = v(vdd,vss)*level(v(clk,vss),v(vdd,vss))*v(gate,vss)
rclk_out gated clk_out {rdrive}
.ends outgate_beh
