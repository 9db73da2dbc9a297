.subckt pfd_beh ref div hold up upb dn dnb wide vdd vss
.param tedge=15p treset=0.72n twide=3n
.func on(x) {0.5*(1+tanh(x))}
.func level(node, supply) {on(40*(node/supply-0.5))}
.func keep(state) {on(20*(state-0.5))}
.func latch(open, input, state, clear) {(1-clear)*(open*(input-state)+(1-open)*(keep(state)-state))-clear*state}

* INPUT PHASES
* Master and slave open at 40% and 60% of the supply, so they are never open together.
bref_low ref_low vss v = on(40*(0.4-v(ref,vss)/v(vdd,vss)))
bref_high ref_high vss v = on(40*(v(ref,vss)/v(vdd,vss)-0.6))
bdiv_low div_low vss v = on(40*(0.4-v(div,vss)/v(vdd,vss)))
bdiv_high div_high vss v = on(40*(v(div,vss)/v(vdd,vss)-0.6))

* RESET
* The RC crosses half of its swing 0.5 ns after both pulses are up. The trigger then drops
* its threshold to 0.2, so that it holds until both flops have cleared instead of settling
* half way as the pulses fall.
bboth both vss v = v(up_state,vss)*v(dn_state,vss)
rdelay both delayed {treset/10f}
cdelay delayed vss 10f
btrigger vss trigger i = {10f/tedge}*(on(40*(v(delayed,vss)-0.5+0.3*v(trigger,vss)))-v(trigger,vss))
ctrigger trigger vss 10f
breset reset vss v = 1-(1-v(trigger,vss))*(1-level(v(hold,vss),v(vdd,vss)))

* UP FLOP
* A closed latch pulls its state to the nearer rail, so a reset that lets go early cannot
* leave it half way. Each state node has a 1 Gohm leak only to give the operating point a DC path.
bup_master vss up_master i = {10f/tedge}*latch(v(ref_low,vss), 1, v(up_master,vss), v(reset,vss))
cup_master up_master vss 10f
rup_master up_master vss 1g
bup_slave vss up_state i = {10f/tedge}*latch(v(ref_high,vss), v(up_master,vss), v(up_state,vss), v(reset,vss))
cup_slave up_state vss 10f
rup_slave up_state vss 1g

* DOWN FLOP
bdn_master vss dn_master i = {10f/tedge}*latch(v(div_low,vss), 1, v(dn_master,vss), v(reset,vss))
cdn_master dn_master vss 10f
rdn_master dn_master vss 1g
bdn_slave vss dn_state i = {10f/tedge}*latch(v(div_high,vss), v(dn_master,vss), v(dn_state,vss), v(reset,vss))
cdn_slave dn_state vss 10f
rdn_slave dn_state vss 1g

* WIDE PULSE FLAG
* The timer reaches 1 after twide of pulse and empties between pulses. The flag clears when
* an up pulse starts and sets again if that pulse outlasts twide.
bbusy busy vss v = 1-(1-v(up_state,vss))*(1-v(dn_state,vss))
btimer vss timer i = {10f/twide}*v(busy,vss)-{10f/tedge}*(1-v(busy,vss))*v(timer,vss)
ctimer timer vss 10f
rtimer timer vss 1g
bflag vss flag i = {10f/tedge}*(on(40*(v(timer,vss)-1))*(1-v(flag,vss))-v(up_state,vss)*on(40*(1-v(timer,vss)))*v(flag,vss)+(1-on(40*(v(timer,vss)-1)))*(1-v(up_state,vss))*(keep(v(flag,vss))-v(flag,vss)))
cflag flag vss 10f
rflag flag vss 1g

* OUTPUTS
bup up vss v = v(vdd,vss)*v(up_state,vss)
bupb upb vss v = v(vdd,vss)*(1-v(up_state,vss))
bdn dn vss v = v(vdd,vss)*v(dn_state,vss)
bdnb dnb vss v = v(vdd,vss)*(1-v(dn_state,vss))
bwide wide vss v = v(vdd,vss)*v(flag,vss)
.ends pfd_beh
