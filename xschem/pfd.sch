v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=ref}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=div}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=hold}
C {opin.sym} -400 -310 0 0 {name=p3 lab=up}
C {opin.sym} -400 -280 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -250 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -220 0 0 {name=p6 lab=dnb}
C {opin.sym} -400 -190 0 0 {name=p7 lab=wide}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -130 0 0 {name=p9 lab=vss}
T {REF FLIP-FLOP} -40 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mr1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a_r}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {precharge: min} -20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=Mr2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=a_r}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=n1_r}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {reset block: min} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Mr3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=n1_r}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {reset pull: min, wider refires at ss, -40 C} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=Mr4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=up}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=upb}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {keeper: weak, long L} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=Mr5 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=n1_r}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=upb}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {reset hold: 2x, for matching} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mr6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=upb}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=m2_r}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {stack: 2x for edge} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mr7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=m2_r}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=n1_r}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {stack: 2x for edge} -20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=Mr8 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=upb}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=up}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vdd}
T {driver: pump switches} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=Mr9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=up}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=upb}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
T {driver: pump switches} 500 240 0 0 0.2 0.2 {}
T {DIV FLIP-FLOP} -40 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Md1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=div}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=a_d}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=vdd}
T {precharge: min} -20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=Md2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l41 lab=a_d}
C {lab_pin.sym} 240 400 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 280 430 0 1 {name=l43 lab=n1_d}
C {lab_pin.sym} 280 400 0 1 {name=l44 lab=vdd}
T {reset block: min} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=Md3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l45 lab=n1_d}
C {lab_pin.sym} 500 400 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 540 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l48 lab=vss}
T {reset pull: min, wider refires at ss, -40 C} 500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=Md4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 760 400 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 800 430 0 1 {name=l51 lab=dnb}
C {lab_pin.sym} 800 400 0 1 {name=l52 lab=vdd}
T {keeper: weak, long L} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=Md5 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l54 lab=n1_d}
C {lab_pin.sym} 1060 430 0 1 {name=l55 lab=dnb}
C {lab_pin.sym} 1060 400 0 1 {name=l56 lab=vdd}
T {reset hold: 2x, for matching} 1020 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=Md6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l57 lab=dnb}
C {lab_pin.sym} 1280 400 0 0 {name=l58 lab=div}
C {lab_pin.sym} 1320 430 0 1 {name=l59 lab=m2_d}
C {lab_pin.sym} 1320 400 0 1 {name=l60 lab=vss}
T {stack: 2x for edge} 1280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Md7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=m2_d}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=n1_d}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=vss}
T {stack: 2x for edge} -20 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=Md8 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 240 600 0 0 {name=l66 lab=dnb}
C {lab_pin.sym} 280 630 0 1 {name=l67 lab=dn}
C {lab_pin.sym} 280 600 0 1 {name=l68 lab=vdd}
T {driver: pump switches} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=Md9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l69 lab=dn}
C {lab_pin.sym} 500 600 0 0 {name=l70 lab=dnb}
C {lab_pin.sym} 540 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l72 lab=vss}
T {driver: pump switches} 500 640 0 0 0.2 0.2 {}
T {RESET PATH} -40 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mx1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=up}
C {lab_pin.sym} 20 830 0 1 {name=l75 lab=x1}
C {lab_pin.sym} 20 800 0 1 {name=l76 lab=vdd}
T {aoi: min} -20 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=Mx2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 280 830 0 1 {name=l79 lab=x1}
C {lab_pin.sym} 280 800 0 1 {name=l80 lab=vdd}
T {aoi: min} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=Mx3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l81 lab=x1}
C {lab_pin.sym} 500 800 0 0 {name=l82 lab=hold}
C {lab_pin.sym} 540 830 0 1 {name=l83 lab=rstb}
C {lab_pin.sym} 540 800 0 1 {name=l84 lab=vdd}
T {aoi: min} 500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=Mx4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l85 lab=rstb}
C {lab_pin.sym} 760 800 0 0 {name=l86 lab=up}
C {lab_pin.sym} 800 830 0 1 {name=l87 lab=x2}
C {lab_pin.sym} 800 800 0 1 {name=l88 lab=vss}
T {aoi stack: 2x} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=Mx5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l89 lab=x2}
C {lab_pin.sym} 1020 800 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 1060 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l92 lab=vss}
T {aoi stack: 2x} 1020 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=Mx6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l93 lab=rstb}
C {lab_pin.sym} 1280 800 0 0 {name=l94 lab=hold}
C {lab_pin.sym} 1320 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l96 lab=vss}
T {aoi: min} 1280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mx7 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=rstb}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=rst}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=vdd}
T {reset driver: 2x, no added delay} -20 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=Mx8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l101 lab=rst}
C {lab_pin.sym} 240 1000 0 0 {name=l102 lab=rstb}
C {lab_pin.sym} 280 1030 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 1000 0 1 {name=l104 lab=vss}
T {reset driver: 2x, no added delay} 240 1040 0 0 0.2 0.2 {}
T {WIDE TIMER} -40 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mw1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l106 lab=up}
C {lab_pin.sym} 20 1230 0 1 {name=l107 lab=w1}
C {lab_pin.sym} 20 1200 0 1 {name=l108 lab=vdd}
T {recharge: min} -20 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=Mw2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l109 lab=w1}
C {lab_pin.sym} 240 1200 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 280 1230 0 1 {name=l111 lab=ramp}
C {lab_pin.sym} 280 1200 0 1 {name=l112 lab=vdd}
T {recharge: min} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 1200 0 0 {name=R1 L=8.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1170 0 1 {name=l113 lab=ramp}
C {lab_pin.sym} 520 1230 0 1 {name=l114 lab=w2}
C {lab_pin.sym} 500 1200 0 0 {name=l115 lab=vss}
T {timer: 3 ns with Mw5} 560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=Mw3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l116 lab=w2}
C {lab_pin.sym} 760 1200 0 0 {name=l117 lab=up}
C {lab_pin.sym} 800 1230 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 800 1200 0 1 {name=l119 lab=vss}
T {discharge: min} 760 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=Mw4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l120 lab=w2}
C {lab_pin.sym} 1020 1200 0 0 {name=l121 lab=dn}
C {lab_pin.sym} 1060 1230 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l123 lab=vss}
T {discharge: min} 1020 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=Mw5 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1280 1200 0 0 {name=l125 lab=ramp}
C {lab_pin.sym} 1320 1230 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1320 1200 0 1 {name=l127 lab=vss}
T {timer cap: inverted over the swing} 1280 1240 0 0 0.2 0.2 {}
T {WIDE LATCH} -40 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=Mf1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l128 lab=wide}
C {lab_pin.sym} -20 1400 0 0 {name=l129 lab=ramp}
C {lab_pin.sym} 20 1430 0 1 {name=l130 lab=f1}
C {lab_pin.sym} 20 1400 0 1 {name=l131 lab=vss}
T {clear stack: min} -20 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=Mf2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l132 lab=f1}
C {lab_pin.sym} 240 1400 0 0 {name=l133 lab=up}
C {lab_pin.sym} 280 1430 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 280 1400 0 1 {name=l135 lab=vss}
T {clear stack: min} 240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=Mf3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l136 lab=f1}
C {lab_pin.sym} 500 1400 0 0 {name=l137 lab=wideb}
C {lab_pin.sym} 540 1430 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 540 1400 0 1 {name=l139 lab=vss}
T {hold: min} 500 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1400 0 0 {name=Mf4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 760 1400 0 0 {name=l141 lab=ramp}
C {lab_pin.sym} 800 1430 0 1 {name=l142 lab=wide}
C {lab_pin.sym} 800 1400 0 1 {name=l143 lab=vdd}
T {set: min} 760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=Mf5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1020 1400 0 0 {name=l145 lab=up}
C {lab_pin.sym} 1060 1430 0 1 {name=l146 lab=f2}
C {lab_pin.sym} 1060 1400 0 1 {name=l147 lab=vdd}
T {hold: min} 1020 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=Mf6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l148 lab=f2}
C {lab_pin.sym} 1280 1400 0 0 {name=l149 lab=wideb}
C {lab_pin.sym} 1320 1430 0 1 {name=l150 lab=wide}
C {lab_pin.sym} 1320 1400 0 1 {name=l151 lab=vdd}
T {hold: min} 1280 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Mf7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l153 lab=wide}
C {lab_pin.sym} 20 1630 0 1 {name=l154 lab=wideb}
C {lab_pin.sym} 20 1600 0 1 {name=l155 lab=vdd}
T {feedback: min} -20 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=Mf8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l156 lab=wideb}
C {lab_pin.sym} 240 1600 0 0 {name=l157 lab=wide}
C {lab_pin.sym} 280 1630 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 280 1600 0 1 {name=l159 lab=vss}
T {feedback: min} 240 1640 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} -40 1730 0 0 0.25 0.25 {}
C {capa.sym} 0 1800 0 0 {name=Cw_up m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1770 0 1 {name=l160 lab=up}
C {lab_pin.sym} 0 1830 0 1 {name=l161 lab=vss}
T {wire: estimated load} 40 1840 0 0 0.2 0.2 {}
C {capa.sym} 260 1800 0 0 {name=Cw_dn m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 1770 0 1 {name=l162 lab=dn}
C {lab_pin.sym} 260 1830 0 1 {name=l163 lab=vss}
T {wire: estimated load} 300 1840 0 0 0.2 0.2 {}
C {capa.sym} 520 1800 0 0 {name=Cw_upb m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 1770 0 1 {name=l164 lab=upb}
C {lab_pin.sym} 520 1830 0 1 {name=l165 lab=vss}
T {wire: estimated load} 560 1840 0 0 0.2 0.2 {}
C {capa.sym} 780 1800 0 0 {name=Cw_dnb m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 780 1770 0 1 {name=l166 lab=dnb}
C {lab_pin.sym} 780 1830 0 1 {name=l167 lab=vss}
T {wire: estimated load} 820 1840 0 0 0.2 0.2 {}
C {capa.sym} 1040 1800 0 0 {name=Cw_rst m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 1770 0 1 {name=l168 lab=rst}
C {lab_pin.sym} 1040 1830 0 1 {name=l169 lab=vss}
T {wire: estimated load} 1080 1840 0 0 0.2 0.2 {}
T {The ramp drives the flag gate directly, wide = not (ramp and (up or wideb)). The flag sets once the ramp} -300 2200 0 0 0.3 0.3 {}
T {falls through that gate's threshold and clears while up is high and the ramp is still high. Every cycle} -300 2240 0 0 0.3 0.3 {}
T {outside hold carries an up pulse of at least the reset delay, so up alone renews the flag each cycle.} -300 2280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=Mr10 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=lkr1 lab=upb}
C {lab_pin.sym} 1540 0 0 0 {name=lkr2 lab=up}
C {lab_pin.sym} 1580 30 0 1 {name=lkr3 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=lkr4 lab=vss}
T {keeper: weak, long L} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=Md10 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=lkd1 lab=dnb}
C {lab_pin.sym} 1540 400 0 0 {name=lkd2 lab=dn}
C {lab_pin.sym} 1580 430 0 1 {name=lkd3 lab=vss}
C {lab_pin.sym} 1580 400 0 1 {name=lkd4 lab=vss}
T {keeper: weak, long L} 1540 440 0 0 0.2 0.2 {}
