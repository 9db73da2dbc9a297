* mmd: extended-range multi-modulus divider, ratio 4 to 31

.subckt mmd clk ratio4 ratio3 ratio2 ratio1 ratio0 out vdd vss

* DIVIDER CHAIN
* The last cell sees its modulus input always asserted. A bypassed cell is held with its
* modulus output asserted, so the cell before it acts as the last one and no extension gate
* is needed. The hold relies on the program bit of a bypassed cell that is still clocked
* being 1: p3 = ratio3 for 8 to 15, and p2 = ratio2 for 4 to 7, where the fourth cell's clock stops.
xcell0 clk p0_n mod1_n clk1 mod0_n vdd vdd vss div23
xcell1 clk1 p1_n mod2_n clk2 mod1_n vdd vdd vss div23
xcell2 clk2 p2_n mod3_n clk3 mod2_n set2_n vdd vss div23
xcell3 clk3 p3_n vss clk4 mod3_n set3_n vdd vss div23

* OUTPUT DRIVER
xdrive mod0_n out vdd vss mmd_driver

* RATIO RETIMING
* Each latch is open while the divider output is high. That pulse lasts one input period and the
* word holds still for half a reference period around the edge, so the latch retimes as a flop
* would. The word must never change while out is high.
* mod0_n is the complement of out one inverter earlier, so it opens the PMOS side of each pass gate.
xr0 out mod0_n ratio0 r0 p0_n vdd vss mmd_retime
xr1 out mod0_n ratio1 r1 p1_n vdd vss mmd_retime
xr2 out mod0_n ratio2 r2 p2_n vdd vss mmd_retime
xr3 out mod0_n ratio3 r3 p3_n vdd vss mmd_retime
xr4 out mod0_n ratio4 set3_n r4_n vdd vss mmd_retime

* BYPASS HOLDS
* set3_n (ratio4) is the held node of the bit-4 latch, so it floats while out is low. Its one
* gate in the fourth cell is a series device that only has to stay on or off.
* set2_n = ratio4 or ratio3
xbypass r4_n p3_n set2_n vdd vss mmd_bypass

* WIRE ESTIMATES
* Plain capacitors: estimated routing of the level above the cells.
cw0 out vss 4f
cw1 clk4 vss 1f
cw2 p0_n vss 2f
cw3 p1_n vss 2f
cw4 p2_n vss 2f
cw5 p3_n vss 2f
cw6 set3_n vss 2f
.ends mmd
