.subckt vco_beh vctrl vbp vbn b1 b0 outp outn vdd vss
.param fcentre=854.7meg vcentre=0.719 kvco=-1636meg fmin=100meg rbias=5.6k vbn_bias=0.817

* BIAS
ecopy copy vss vctrl vss 1
rbias copy vbp {rbias}
* vbn of the transistor bias at 800 MHz, which sets the current of the transistor pumps
vbias vbn vss {vbn_bias}

* RING
* Frequency follows vbp alone, because the second pump's drop across the bias output
* resistance is the loop's zero. Only the glide band is modelled, so b1 and b0 are unread.
xring vctrl vbp outp outn vdd vss ring_beh fcentre={fcentre} vcentre={vcentre} vbpcentre={vcentre}
+ gvctrl=0 gvbp={kvco} fmin={fmin}
.ends vco_beh

* Ring alone, read from vctrl (through vbn in the transistor bias) and vbp. gvctrl and gvbp
* are the slopes on each node with the other held.
.subckt ring_beh vctrl vbp outp outn vdd vss fcentre=800meg vcentre=0.75 vbpcentre=0.75
+ gvctrl=-800meg gvbp=-800meg fmin=100meg

* PHASE
* The node holds cycles gained on a free clock at fcentre, which keeps it small. Its current is
* held at zero in the operating point, where the capacitor is open.
bphase vss phase i = time > 0 ? 1n*(max({fmin}, {fcentre}+{gvctrl}*(v(vctrl,vss)-{vcentre})+{gvbp}*(v(vbp,vss)-{vbpcentre}))-{fcentre}) : 0
cphase phase vss 1n
rphase phase vss 1e12

* RING OUTPUTS
* Swing from vctrl to vdd as the replica bias sets it, started at a peak.
boutp outp vss v = 0.5*(v(vdd,vss)+v(vctrl,vss))+0.5*(v(vdd,vss)-v(vctrl,vss))*sin(6.283185307*({fcentre}*time+v(phase,vss)+0.25))
boutn outn vss v = 0.5*(v(vdd,vss)+v(vctrl,vss))-0.5*(v(vdd,vss)-v(vctrl,vss))*sin(6.283185307*({fcentre}*time+v(phase,vss)+0.25))
.ends ring_beh
