.subckt cp_beh up upb dn dnb vctrl vbp vbn vdd vss
.param ipump=10.8u second=2.8
.func level(node, supply) {0.5*(1+tanh(40*(node/supply-0.5)))}

* MAIN PUMP
bmain_source vdd vctrl i = {ipump}*level(v(dn,vss),v(vdd,vss))
bmain_sink vctrl vss i = {ipump}*level(v(up,vss),v(vdd,vss))

* SECOND PUMP
bsecond_source vdd vbp i = {second*ipump}*level(v(dn,vss),v(vdd,vss))
bsecond_sink vbp vss i = {second*ipump}*level(v(up,vss),v(vdd,vss))
.ends cp_beh
