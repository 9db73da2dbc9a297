v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=clk}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=div}
C {opin.sym} -400 -280 0 0 {name=p4 lab=clk_out}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=vss}
T {DIV ADMIT LATCH} -40 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sync_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {release: minimum} -20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=sync_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=div}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=d1}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {admit: minimum} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=d1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {admit: minimum} 500 40 0 0 0.2 0.2 {}
T {FIRST CLK FLOP} -40 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=sync_n}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=c1}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
T {latch: full rate} -20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M5 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l17 lab=c1}
C {lab_pin.sym} 240 200 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 280 230 0 1 {name=l19 lab=xc}
C {lab_pin.sym} 280 200 0 1 {name=l20 lab=vdd}
T {latch: full rate} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l21 lab=xc}
C {lab_pin.sym} 500 200 0 0 {name=l22 lab=sync_n}
C {lab_pin.sym} 540 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l24 lab=vss}
T {latch: full rate} 500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 760 200 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 800 230 0 1 {name=l27 lab=yc}
C {lab_pin.sym} 800 200 0 1 {name=l28 lab=vdd}
T {precharge: full rate} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l29 lab=yc}
C {lab_pin.sym} 1020 200 0 0 {name=l30 lab=xc}
C {lab_pin.sym} 1060 230 0 1 {name=l31 lab=c3}
C {lab_pin.sym} 1060 200 0 1 {name=l32 lab=vss}
T {evaluate: full rate} 1020 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M9 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l33 lab=c3}
C {lab_pin.sym} 1280 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1320 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l36 lab=vss}
T {evaluate: full rate} 1280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M10 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=yc}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=first}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=vdd}
T {output: full rate} -20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M11 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l41 lab=first}
C {lab_pin.sym} 240 400 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 280 430 0 1 {name=l43 lab=c4}
C {lab_pin.sym} 280 400 0 1 {name=l44 lab=vss}
T {output: full rate} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l45 lab=c4}
C {lab_pin.sym} 500 400 0 0 {name=l46 lab=yc}
C {lab_pin.sym} 540 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l48 lab=vss}
T {output: full rate} 500 440 0 0 0.2 0.2 {}
T {SECOND CLK FLOP} -40 530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=first}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=s1}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {latch: full rate} -20 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M14 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l53 lab=s1}
C {lab_pin.sym} 240 600 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 280 630 0 1 {name=l55 lab=xs}
C {lab_pin.sym} 280 600 0 1 {name=l56 lab=vdd}
T {latch: full rate} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l57 lab=xs}
C {lab_pin.sym} 500 600 0 0 {name=l58 lab=first}
C {lab_pin.sym} 540 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l60 lab=vss}
T {latch: full rate} 500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=M16 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 800 630 0 1 {name=l63 lab=ys}
C {lab_pin.sym} 800 600 0 1 {name=l64 lab=vdd}
T {precharge: full rate} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M17 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l65 lab=ys}
C {lab_pin.sym} 1020 600 0 0 {name=l66 lab=xs}
C {lab_pin.sym} 1060 630 0 1 {name=l67 lab=s2}
C {lab_pin.sym} 1060 600 0 1 {name=l68 lab=vss}
T {evaluate: full rate} 1020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M18 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l69 lab=s2}
C {lab_pin.sym} 1280 600 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 1320 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l72 lab=vss}
T {evaluate: full rate} 1280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M19 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=ys}
C {lab_pin.sym} 20 830 0 1 {name=l75 lab=second_n}
C {lab_pin.sym} 20 800 0 1 {name=l76 lab=vdd}
T {output: full rate} -20 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=M20 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l78 lab=rst_n}
C {lab_pin.sym} 280 830 0 1 {name=l79 lab=second_n}
C {lab_pin.sym} 280 800 0 1 {name=l80 lab=vdd}
T {reset pull-up: minimum} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M21 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l81 lab=second_n}
C {lab_pin.sym} 500 800 0 0 {name=l82 lab=rst_n}
C {lab_pin.sym} 540 830 0 1 {name=l83 lab=s4}
C {lab_pin.sym} 540 800 0 1 {name=l84 lab=vss}
T {output: 3-stack} 500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M22 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l85 lab=s4}
C {lab_pin.sym} 760 800 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 800 830 0 1 {name=l87 lab=s3}
C {lab_pin.sym} 800 800 0 1 {name=l88 lab=vss}
T {output: 3-stack} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M23 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l89 lab=s3}
C {lab_pin.sym} 1020 800 0 0 {name=l90 lab=ys}
C {lab_pin.sym} 1060 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l92 lab=vss}
T {output: 3-stack} 1020 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=M24 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l94 lab=second_n}
C {lab_pin.sym} 1320 830 0 1 {name=l95 lab=gate}
C {lab_pin.sym} 1320 800 0 1 {name=l96 lab=vdd}
T {inverter: latch input} 1280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=gate}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=second_n}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=vss}
T {inverter: latch input} -20 1040 0 0 0.2 0.2 {}
T {CLOCK GATE AND DRIVER} -40 1130 0 0 0.25 0.25 {}
C {sky130_stdcells/dlclkp_1.sym} 0 1200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 1190 0 0 {name=l101 lab=clk}
C {lab_pin.sym} -90 1210 0 0 {name=l102 lab=gate}
C {lab_pin.sym} 90 1190 0 1 {name=l103 lab=gclk}
T {kit clock gate: glitch-free latch} -60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l105 lab=gclk}
C {lab_pin.sym} 540 1230 0 1 {name=l106 lab=clk_out_n}
C {lab_pin.sym} 540 1200 0 1 {name=l107 lab=vdd}
T {driver: fanout 3} 500 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=M27 L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l108 lab=clk_out_n}
C {lab_pin.sym} 760 1200 0 0 {name=l109 lab=gclk}
C {lab_pin.sym} 800 1230 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 800 1200 0 1 {name=l111 lab=vss}
T {driver: fanout 3} 760 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M28 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l113 lab=clk_out_n}
C {lab_pin.sym} 1060 1230 0 1 {name=l114 lab=clk_out}
C {lab_pin.sym} 1060 1200 0 1 {name=l115 lab=vdd}
T {driver: clkbuf_16 and 50 fF} 1020 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=M29 L=0.15 W=2.25 nf=1 mult=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l116 lab=clk_out}
C {lab_pin.sym} 1280 1200 0 0 {name=l117 lab=clk_out_n}
C {lab_pin.sym} 1320 1230 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1320 1200 0 1 {name=l119 lab=vss}
T {driver: clkbuf_16 and 50 fF} 1280 1240 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} -40 1330 0 0 0.25 0.25 {}
C {capa.sym} 0 1400 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1370 0 1 {name=l120 lab=gclk}
C {lab_pin.sym} 0 1430 0 1 {name=l121 lab=vss}
T {wire estimate: latch to driver} 40 1440 0 0 0.2 0.2 {}
C {capa.sym} 260 1400 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 1370 0 1 {name=l122 lab=clk}
C {lab_pin.sym} 260 1430 0 1 {name=l123 lab=vss}
T {wire estimate: clock spine} 300 1440 0 0 0.2 0.2 {}
C {capa.sym} 520 1400 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 1370 0 1 {name=l124 lab=gate}
C {lab_pin.sym} 520 1430 0 1 {name=l125 lab=vss}
T {wire estimate: gate input} 560 1440 0 0 0.2 0.2 {}
T {sync_n is a latch that admits the enable only while div is high, the input period after each divider} -300 1800 0 0 0.3 0.3 {}
T {edge, and lets it go at once. Enable rising therefore waits for a divider edge and then two clk flops} -300 1840 0 0 0.3 0.3 {}
T {(first, second_n), while enable falling passes the same two clk flops without waiting for div. Either way} -300 1880 0 0 0.3 0.3 {}
T {the latch input only changes just after a rising clk edge, never inside its aperture.} -300 1920 0 0 0.3 0.3 {}
T {rst_n low drives second_n high and the latch input low at once, whatever the flops hold. The flops} -300 1960 0 0 0.3 0.3 {}
T {themselves are not reset, so after reset clk_out resumes at the first clk edge that the enable allows.} -300 2000 0 0 0.3 0.3 {}
T {dlclkp_1 cannot swing clkbuf_16 and 50 fF at 800 MHz, hence the two-inverter driver.} -300 2040 0 0 0.3 0.3 {}
