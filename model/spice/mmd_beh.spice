.subckt mmd_beh clk ratio4 ratio3 ratio2 ratio1 ratio0 out vdd vss tlate=1p
.param tedge=10p rdrive=1k cdrive=20f
.func on(x) {0.5*(1+tanh(x))}
.func level(node, supply) {on(40*(node/supply-0.5))}

* RATIO WORD
bword word vss v = 16*level(v(ratio4,vss),v(vdd,vss))+8*level(v(ratio3,vss),v(vdd,vss))
+ +4*level(v(ratio2,vss),v(vdd,vss))+2*level(v(ratio1,vss),v(vdd,vss))+level(v(ratio0,vss),v(vdd,vss))

* CLOCK PHASES
bclk_low clk_low vss v = on(40*(0.4-v(clk,vss)/v(vdd,vss)))
bclk_high clk_high vss v = on(40*(v(clk,vss)/v(vdd,vss)-0.6))

* COUNTER
* The count runs 1 to word and is held as a voltage in a master-slave pair. The master loads
* the next count while clk is low and the count takes it on the rising edge.
bnext next vss v = v(count,vss)+1-v(word,vss)*on(20*(v(count,vss)-v(word,vss)+0.5))
bmaster vss master i = {10f/tedge}*v(clk_low,vss)*(v(next,vss)-v(master,vss))
cmaster master vss 10f
rmaster master vss 1g
bcount vss count i = {10f/tedge}*v(clk_high,vss)*(v(master,vss)-v(count,vss))
ccount count vss 10f
rcount count vss 1g

* OUTPUT
* High for the one input period in which the count equals the word. The RC of time constant
* tlate and the threshold after it set the clock-to-output delay, which is fitted to the
* transistor divider.
bterminal terminal vss v = v(vdd,vss)*on(20*(v(count,vss)-v(word,vss)+0.5))
rlate terminal late {tlate/10f}
clate late vss 10f
bsharp sharp vss v = v(vdd,vss)*level(v(late,vss),v(vdd,vss))
rout sharp out {rdrive}
cout out vss {cdrive}
.ends mmd_beh
