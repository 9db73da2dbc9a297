v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=up}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=upb}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=dnb}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=cas}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ref: tail L, 1/10 tail W} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=pref}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=cas}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {cascode: as replica pair} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=M3 L=1.0 W=4.0 nf=2 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=pref}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {diode: 2 pump units} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=M4 L=1.0 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=nref}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {mirror: pump unit} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 L=1.0 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=nref}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {diode: pump unit} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M14 L=15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=sense}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {sense load: long L, under 1 uA} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M15 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=sense}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {sense: tail L, trips near Vt} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M16 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=pref}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vss}
T {floor: 3 uA when vbn collapses} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 200 0 0 {name=M6 L=1.0 W=2.35 nf=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l33 lab=src1}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=pref}
C {lab_pin.sym} 540 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vdd}
T {main source: unit, trimmed for zero net charge at tt} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 200 0 0 {name=M7 L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=vctrl}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=dnb}
C {lab_pin.sym} 800 170 0 1 {name=l39 lab=src1}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vdd}
T {switch: lvt for headroom} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=vctrl}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=up}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=snk1}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
T {switch: min} 1080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M9 L=1.0 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=snk1}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=nref}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {main sink: unit} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M10 L=1.0 W=6.5 nf=1 mult=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=src2}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=pref}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {second source: 2.6 units, trimmed} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=M11 L=0.35 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l53 lab=vbp}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=dnb}
C {lab_pin.sym} 280 370 0 1 {name=l55 lab=src2}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=vdd}
T {switch: lvt for headroom} 300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=up}
C {lab_pin.sym} 540 430 0 1 {name=l59 lab=snk2}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=vss}
T {switch: 2x min} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M13 L=1.0 W=5.2 nf=1 mult=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l61 lab=snk2}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=nref}
C {lab_pin.sym} 800 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l64 lab=vss}
T {second sink: 2.6 units} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 400 0 0 {name=M17 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 1060 370 0 1 {name=l67 lab=src2}
C {lab_pin.sym} 1060 400 0 1 {name=l68 lab=vdd}
T {steer: idles src2 near vbp} 1080 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M18 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=upb}
C {lab_pin.sym} 1320 430 0 1 {name=l71 lab=snk2}
C {lab_pin.sym} 1320 400 0 1 {name=l72 lab=vss}
T {steer: idles src2 near vbp} 1340 440 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 570 0 1 {name=l73 lab=pref}
C {lab_pin.sym} 0 630 0 1 {name=l74 lab=vdd}
T {wire: estimated load} 40 640 0 0 0.2 0.2 {}
C {capa.sym} 260 600 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 260 570 0 1 {name=l75 lab=nref}
C {lab_pin.sym} 260 630 0 1 {name=l76 lab=vss}
T {wire: estimated load} 300 640 0 0 0.2 0.2 {}
