.subckt vco vctrl vbp vbn b1 b0 outp outn vdd vss

* BIAS
xbias vctrl vbp vbn vdd vss bias

* RING
xstage1 outp outn ring1p ring1n vbp vbn vdd vss delay_cell
xstage2 ring1p ring1n ring2p ring2n vbp vbn vdd vss delay_cell
xstage3 ring2p ring2n ring3p ring3n vbp vbn vdd vss delay_cell
* crossed outputs close the ring with one inversion
xstage4 ring3p ring3n outn outp vbp vbn vdd vss delay_cell

* BANDS
* The band index is b1b0. Band 0 switches no capacitance in and is the fastest, band 3
* switches all three weights in and is the slowest, so reset must drive b1 = b0 = 1.
* t1 is b1 or b0 and t3 is b1 and b0, so bands 1 to 3 add one weight each.
xdecode b1 b0 t1 t3 vdd vss band_decode
xband1 ring1p ring1n t1 b1 t3 vdd vss band_cap
xband2 ring2p ring2n t1 b1 t3 vdd vss band_cap
xband3 ring3p ring3n t1 b1 t3 vdd vss band_cap
xband4 outp outn t1 b1 t3 vdd vss band_cap

.ends vco
