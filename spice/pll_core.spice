.subckt pll_core ref ratio4 ratio3 ratio2 ratio1 ratio0 b1 b0 hold force sel1 sel0
+ ffcode5 ffcode4 ffcode3 ffcode2 ffcode1 ffcode0 ffsign ffen out_en rst_n
+ clk_out div wide vdd vss

* DETECTOR AND PUMPS
xpfd ref div hold up upb dn dnb wide vdd vss pfd
xcp up upb dn dnb vctrl vbp vbn vdd vss cp
xloopcap vctrl vbp vdd loopcap
xforce force sel1 sel0 vctrl vdd vss ctrlforce
xffdac ffcode5 ffcode4 ffcode3 ffcode2 ffcode1 ffcode0 ffsign ffen vbn vctrl vdd vss ffdac

* OSCILLATOR
xvco vctrl vbp vbn b1 b0 outp outn vdd vss vco
xd2s outp outn clk_div clk vdd vss d2s

* DIVIDER AND OUTPUT
xmmd clk_div ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss mmd
xoutgate clk out_en rst_n div clk_out vdd vss outgate
.ends pll_core
