v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=clk}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=p_n}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=modin_n}
C {opin.sym} -400 -310 0 0 {name=p3 lab=out}
C {opin.sym} -400 -280 0 0 {name=p4 lab=modout_n}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=set_n}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=vss}
T {PRESCALER FLOP} -40 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {pull-up: 2-stack} -20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=p_n}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=a2}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {pull-up: 3-stack} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=a2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=modout_n}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=a1}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {pull-up: 3-stack} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 0 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=xa}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {clock: shares 2-stack pull-up, hvt: xa leaks at 125 C} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=xa}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=a3}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {pull-down: 2-stack} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=a3}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=modout_n}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {pull-down: 2-stack} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=a3}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=p_n}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {pull-down: 2-stack} -20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=ya}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vdd}
T {precharge: speed} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=ya}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=xa}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=foot}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
T {evaluate: 2-stack} 500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=foot}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 800 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vss}
T {foot: prescaler evaluate} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=ya}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=a}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vdd}
T {output: drives inverter} 1020 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=a}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=a5}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {output: 2-stack} 1280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=a5}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=ya}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {output: 2-stack} -20 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=a}
C {lab_pin.sym} 280 430 0 1 {name=l55 lab=out}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=vdd}
T {driver: next cell clock} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l57 lab=out}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=a}
C {lab_pin.sym} 540 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=vss}
T {driver: next cell clock} 500 440 0 0 0.2 0.2 {}
T {MODULUS FLOP} -40 530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=out}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=b1}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=vdd}
T {latch: 2-stack} -20 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l65 lab=b1}
C {lab_pin.sym} 240 600 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 280 630 0 1 {name=l67 lab=xb}
C {lab_pin.sym} 280 600 0 1 {name=l68 lab=vdd}
T {latch: 2-stack} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l69 lab=xb}
C {lab_pin.sym} 500 600 0 0 {name=l70 lab=out}
C {lab_pin.sym} 540 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l72 lab=vss}
T {latch: single} 500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 800 630 0 1 {name=l75 lab=yb}
C {lab_pin.sym} 800 600 0 1 {name=l76 lab=vdd}
T {precharge: light node} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M20 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l77 lab=yb}
C {lab_pin.sym} 1020 600 0 0 {name=l78 lab=xb}
C {lab_pin.sym} 1060 630 0 1 {name=l79 lab=b2}
C {lab_pin.sym} 1060 600 0 1 {name=l80 lab=vss}
T {evaluate: 2x, beats xb falling} 1020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l81 lab=yb}
C {lab_pin.sym} 1280 600 0 0 {name=l82 lab=modin_n}
C {lab_pin.sym} 1320 630 0 1 {name=l83 lab=b2}
C {lab_pin.sym} 1320 600 0 1 {name=l84 lab=vss}
T {evaluate: 2x, beats xb falling} 1280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l85 lab=b2}
C {lab_pin.sym} -20 800 0 0 {name=l86 lab=set_n}
C {lab_pin.sym} 20 830 0 1 {name=l87 lab=mod_foot}
C {lab_pin.sym} 20 800 0 1 {name=l88 lab=vss}
T {evaluate: narrow, its gate set_n floats} -20 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l90 lab=yb}
C {lab_pin.sym} 280 830 0 1 {name=l91 lab=modout_n}
C {lab_pin.sym} 280 800 0 1 {name=l92 lab=vdd}
T {output: previous cell load} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l93 lab=modout_n}
C {lab_pin.sym} 500 800 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 540 830 0 1 {name=l95 lab=b4}
C {lab_pin.sym} 540 800 0 1 {name=l96 lab=vss}
T {output: 2-stack} 500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l97 lab=b4}
C {lab_pin.sym} 760 800 0 0 {name=l98 lab=yb}
C {lab_pin.sym} 800 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 800 800 0 1 {name=l100 lab=vss}
T {output: 2-stack} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M26 L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l107 lab=mod_foot}
C {lab_pin.sym} 1020 800 0 0 {name=l108 lab=clk}
C {lab_pin.sym} 1060 830 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l110 lab=vss}
T {foot: modulus evaluate, wide for speed} 1020 840 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} -40 930 0 0 0.25 0.25 {}
C {capa.sym} 0 1000 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 970 0 1 {name=l101 lab=out}
C {lab_pin.sym} 0 1030 0 1 {name=l102 lab=vss}
T {wire estimate: next cell clock} 40 1040 0 0 0.2 0.2 {}
C {capa.sym} 260 1000 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 970 0 1 {name=l103 lab=modout_n}
C {lab_pin.sym} 260 1030 0 1 {name=l104 lab=vss}
T {wire estimate: modulus line} 300 1040 0 0 0.2 0.2 {}
C {capa.sym} 520 1000 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 970 0 1 {name=l105 lab=clk}
C {lab_pin.sym} 520 1030 0 1 {name=l106 lab=vss}
T {wire estimate: clock spine} 560 1040 0 0 0.2 0.2 {}
T {out = Q1 and modout_n = not Q3. On each rising clk, Q1 <= not (Q1 or Q3 p) and Q3 <= Q1 modin or set.} -300 1400 0 0 0.3 0.3 {}
T {set_n low holds a bypassed cell at Q1 = 0 with modout_n low, so the cell before it sees its modulus} -300 1440 0 0 0.3 0.3 {}
T {input asserted. With p set this takes at most two clocks.} -300 1480 0 0 0.3 0.3 {}
T {The clock PMOS of the prescaler flop sits next to xa, because a and modout_n float while clk is low for} -300 1520 0 0 0.3 0.3 {}
T {several input periods and no channel under their gates may swing then.} -300 1560 0 0 0.3 0.3 {}
T {The modulus stack has its own wide foot M26, and M20 and M21 are twice the usual width. While clk stays low for} -300 1600 0 0 0.3 0.3 {}
T {several input periods, b2 and mod_foot charge to a threshold below vdd, and when out rises just after} -300 1640 0 0 0.3 0.3 {}
T {the clock edge xb falls and ends the evaluation. With the shared 1.26 um foot and 0.84 um stack, yb} -300 1680 0 0 0.3 0.3 {}
T {stopped at 1.5 V and the divider counted 23 and 15 for N = 31 (ring at 148 MHz, ss, 125 C).} -300 1720 0 0 0.3 0.3 {}
T {M4 is hvt because xa floats low while clk is high, for up to nine input periods in the fourth cell. With the} -300 1780 0 0 0.3 0.3 {}
T {regular device its leakage lifted xa by 0.55 V in 14 ns at ff, 125 C, 1.71 V, M9 then drained ya, and the fourth} -300 1820 0 0 0.3 0.3 {}
T {cell's output fell inside its clock's high phase (no divider edge with the clock at 245 MHz).} -300 1860 0 0 0.3 0.3 {}
