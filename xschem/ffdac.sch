v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=code5}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=code4}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=code3}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=code2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=code0}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=sign}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=en}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 -130 0 0 {name=p9 lab=vctrl}
C {iopin.sym} -400 -100 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enable}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ref: as pump reference, tail L 2} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=enable}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {enable: 2x} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 L=1.0 W=8.0 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {diode: 8:1 down} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M4 L=1.0 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {mirror: 8:1 down} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 L=1.0 W=16.0 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {diode: 32 units} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M10 L=1.0 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=bit0}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {sink: 1 units} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=sum}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=code0}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=bit0}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {switch: min} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M12 L=1.0 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=bit1}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vss}
T {sink: 2 units} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=sum}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=code1}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=bit1}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
T {switch: min} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M14 L=1.0 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=bit2}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 800 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vss}
T {sink: 4 units} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=sum}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=code2}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=bit2}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
T {switch: min} 1080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M16 L=1.0 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=bit3}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {sink: 8 units} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=sum}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=code3}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=bit3}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {switch: min} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M18 L=1.0 W=8.0 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l53 lab=bit4}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 280 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=vss}
T {sink: 16 units} 300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l57 lab=sum}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=code4}
C {lab_pin.sym} 540 430 0 1 {name=l59 lab=bit4}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=vss}
T {switch: min} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M20 L=1.0 W=16.0 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l61 lab=bit5}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 800 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l64 lab=vss}
T {sink: 32 units} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l65 lab=sum}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=code5}
C {lab_pin.sym} 1060 430 0 1 {name=l67 lab=bit5}
C {lab_pin.sym} 1060 400 0 1 {name=l68 lab=vss}
T {switch: min} 1080 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l69 lab=vctrl}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=signb}
C {lab_pin.sym} 1320 430 0 1 {name=l71 lab=sinkon}
C {lab_pin.sym} 1320 400 0 1 {name=l72 lab=vss}
T {sink path: 2x} 1340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l101 lab=sinkon}
C {lab_pin.sym} 1540 400 0 0 {name=l102 lab=en}
C {lab_pin.sym} 1580 430 0 1 {name=l103 lab=sum}
C {lab_pin.sym} 1580 400 0 1 {name=l104 lab=vss}
T {sink enable: as M30, parts vctrl from the idle sink array} 1600 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=psrc}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=sign}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=sum}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {source path: 2x} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M32 L=1.0 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l77 lab=psrc}
C {lab_pin.sym} 240 600 0 0 {name=l78 lab=psrc}
C {lab_pin.sym} 280 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 280 600 0 1 {name=l80 lab=vdd}
T {diode: source mirror} 300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M33 L=1.0 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l81 lab=vctrl}
C {lab_pin.sym} 500 600 0 0 {name=l82 lab=psrc}
C {lab_pin.sym} 540 570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l84 lab=vdd}
T {source: 1:1} 560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l85 lab=psrc}
C {lab_pin.sym} 760 600 0 0 {name=l86 lab=sign}
C {lab_pin.sym} 800 570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 800 600 0 1 {name=l88 lab=vdd}
T {park: min} 820 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l89 lab=signb}
C {lab_pin.sym} 1020 600 0 0 {name=l90 lab=sign}
C {lab_pin.sym} 1060 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 600 0 1 {name=l92 lab=vdd}
T {inverter: min} 1080 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l93 lab=signb}
C {lab_pin.sym} 1280 600 0 0 {name=l94 lab=sign}
C {lab_pin.sym} 1320 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l96 lab=vss}
T {inverter: min} 1340 640 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 770 0 1 {name=l97 lab=nbias}
C {lab_pin.sym} 0 830 0 1 {name=l98 lab=vss}
T {wire: estimated load} 40 840 0 0 0.2 0.2 {}
C {capa.sym} 260 800 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 260 770 0 1 {name=l99 lab=sum}
C {lab_pin.sym} 260 830 0 1 {name=l100 lab=vss}
T {wire: estimated load} 300 840 0 0 0.2 0.2 {}
