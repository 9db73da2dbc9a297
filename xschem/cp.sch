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
T {SECOND PUMP REFERENCE} -60 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode: 2 units of 2/2, L 2 for matching} -230 -460 0 0 0.2 0.2 {}
N 20 -430 20 -480 {}
C {lab_pin.sym} 20 -400 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 -370 20 -340 {}
N -20 -400 -40 -400 {}
N -40 -400 -40 -340 {}
N -40 -340 20 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M2 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode: 0.42/0.6, holds M1 drain where the 0.45 um pair holds a tail's} 40 -180 0 0 0.2 0.2 {}
N 20 -340 20 -250 {}
C {lab_pin.sym} -20 -220 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -220 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M1 L=2 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ref: tail L 2, 0.075 of a 160/2 tail} 40 320 0 0 0.2 0.2 {}
N 20 -190 20 350 {}
C {lab_pin.sym} -20 380 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 380 0 1 {name=l5 sig_type=std_logic lab=vss}
N 20 410 20 480 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -400 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror: 1 unit} 280 -360 0 0 0.2 0.2 {}
N 260 -430 260 -480 {}
C {lab_pin.sym} 260 -400 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 20 -340 200 -340 {}
N 200 -340 200 -400 {}
N 200 -400 220 -400 {}
C {lab_pin.sym} 20 -340 0 1 {name=l7 sig_type=std_logic lab=pref}
C {sky130_fd_pr/nfet_01v8.sym} 240 380 0 0 {name=M5 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode: 1 unit of 2/2} 280 320 0 0 0.2 0.2 {}
N 260 -370 260 320 {}
N 260 320 260 350 {}
N 220 380 220 320 {}
N 220 320 260 320 {}
C {lab_pin.sym} 260 320 0 1 {name=l8 sig_type=std_logic lab=nref}
C {lab_pin.sym} 260 380 0 1 {name=l9 sig_type=std_logic lab=vss}
N 260 410 260 480 {}
T {FLOOR} 460 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -400 0 0 {name=M31 L=15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up: long, tens of nA} 520 -360 0 0 0.2 0.2 {}
N 500 -430 500 -480 {}
C {lab_pin.sym} 500 -400 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -400 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 380 0 0 {name=M32 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sense: tail L, trips at 2 to 6 uA of tail} 520 320 0 0 0.2 0.2 {}
N 500 -370 500 200 {}
N 500 200 500 350 {}
C {lab_pin.sym} 460 380 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 380 0 1 {name=l13 sig_type=std_logic lab=vss}
N 500 410 500 480 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M33 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {floor: about 3 uA when vbn collapses} 680 260 0 0 0.2 0.2 {}
N 500 200 620 200 {}
C {lab_pin.sym} 660 170 0 1 {name=l14 sig_type=std_logic lab=pref}
C {lab_pin.sym} 660 200 0 1 {name=l15 sig_type=std_logic lab=vss}
N 660 230 660 480 {}
T {MAIN PUMP} 860 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -400 0 0 {name=M6 L=2 W=2.115 nf=1 mult=1 ad=0.6134 as=0.6134 pd=4.81 ps=4.81 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {main source: 1 unit + 5.75%, drain kept small} 920 -360 0 0 0.2 0.2 {}
N 900 -430 900 -480 {}
C {lab_pin.sym} 900 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -400 0 0 {name=l17 sig_type=std_logic lab=pref_main}
N 900 -370 900 -300 {}
N 900 -300 1060 -300 {}
N 1060 -300 1220 -300 {}
N 1220 -300 1380 -300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {to vctrl: lvt for headroom} 630 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same gate area as M8} 1080 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {idle: as M8} 1240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {idle: as M9} 1400 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -200 0 0 {name=l18 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1020 -200 0 0 {name=l19 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 1180 -200 0 0 {name=l20 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 1340 -200 0 0 {name=l21 sig_type=std_logic lab=dn}
C {lab_pin.sym} 900 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -200 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -200 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 900 -300 900 -230 {}
N 900 -170 900 -120 {}
N 1060 -300 1060 -230 {}
N 1060 -170 1060 -120 {}
N 1220 -300 1220 -230 {}
N 1220 -170 1220 -120 {}
N 1380 -300 1380 -230 {}
N 1380 -170 1380 -120 {}
N 900 -120 980 -120 {}
N 980 -120 1060 -120 {}
N 1220 -120 1300 -120 {}
N 1300 -120 1380 -120 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {from vctrl: as M8} 650 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M9} 1080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {idle: as M8} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 200 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {idle: as M9} 1400 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 200 0 0 {name=l26 sig_type=std_logic lab=up}
C {lab_pin.sym} 1020 200 0 0 {name=l27 sig_type=std_logic lab=upl}
C {lab_pin.sym} 1180 200 0 0 {name=l28 sig_type=std_logic lab=upl}
C {lab_pin.sym} 1340 200 0 0 {name=l29 sig_type=std_logic lab=up}
C {lab_pin.sym} 900 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 200 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 900 120 900 170 {}
N 900 230 900 300 {}
N 1060 120 1060 170 {}
N 1060 230 1060 300 {}
N 1220 120 1220 170 {}
N 1220 230 1220 300 {}
N 1380 120 1380 170 {}
N 1380 230 1380 300 {}
N 900 120 980 120 {}
N 980 120 1060 120 {}
N 1220 120 1300 120 {}
N 1300 120 1380 120 {}
N 900 300 1060 300 {}
N 1060 300 1220 300 {}
N 1220 300 1380 300 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 0 {name=M7 L=2 W=1.885 nf=1 mult=1 ad=0.5467 as=0.5467 pd=4.35 ps=4.35 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {main sink: 1 unit - 5.75%, drain kept small} 620 460 0 0 0.2 0.2 {}
N 900 300 900 370 {}
C {lab_pin.sym} 860 400 0 0 {name=l34 sig_type=std_logic lab=nref_main}
C {lab_pin.sym} 900 400 0 1 {name=l35 sig_type=std_logic lab=vss}
N 900 430 900 480 {}
N 980 -120 980 0 {}
N 980 0 980 120 {}
N 980 0 940 0 {}
C {lab_pin.sym} 940 0 0 0 {name=l36 sig_type=std_logic lab=vctrl}
N 1300 -120 1300 0 {}
N 1300 0 1300 120 {}
N 1300 0 1340 0 {}
C {lab_pin.sym} 1340 0 0 1 {name=l37 sig_type=std_logic lab=vbuf}
T {Each side steers its unit between vctrl and vbuf through identical NMOS and PMOS pairs} 860 -620 0 0 0.2 0.2 {}
T {driven by up or dn and a local inverter, so source and sink switch alike at every corner.} 860 -595 0 0 0.2 0.2 {}
T {The switches and the detector's longer up pulse leave about -0.2 fC a cycle on vctrl, and the source's} 860 -670 0 0 0.2 0.2 {}
T {11.5% over the sink during the detector's 0.32 ns reset overlap (tt) returns it.} 860 -645 0 0 0.2 0.2 {}
T {BUFFER} 1640 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=M20 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail: 2 units} 1840 -360 0 0 0.2 0.2 {}
N 1820 -430 1820 -480 {}
C {lab_pin.sym} 1820 -400 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l39 sig_type=std_logic lab=pref_main}
N 1820 -370 1820 -320 {}
N 1700 -320 1820 -320 {}
N 1820 -320 1860 -320 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -200 0 0 {name=M21 L=2 W=24 nf=1 mult=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {input: 4 x 24/2, area and gain for offset across the window} 1330 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -200 0 0 {name=M22 L=2 W=24 nf=1 mult=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {input: as M21} 1900 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 -200 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1700 -320 1700 -230 {}
N 1860 -320 1860 -230 {}
C {lab_pin.sym} 1660 -200 0 0 {name=l42 sig_type=std_logic lab=vctrl}
N 1860 -170 1860 -140 {}
N 1820 -200 1820 -140 {}
N 1820 -140 1860 -140 {}
N 1860 -140 1860 0 {}
N 1860 0 1900 0 {}
C {lab_pin.sym} 1900 0 0 1 {name=l43 sig_type=std_logic lab=vbuf}
C {sky130_fd_pr/nfet_01v8.sym} 1680 380 0 0 {name=M23 L=4 W=8 nf=1 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror: 4 x 8/4, area and gain for offset} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 380 0 0 {name=M24 L=4 W=8 nf=1 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror: as M23} 1900 320 0 0 0.2 0.2 {}
N 1700 -170 1700 300 {}
N 1700 300 1700 350 {}
N 1660 380 1660 300 {}
N 1660 300 1700 300 {}
N 1700 300 1820 300 {}
N 1820 300 1820 380 {}
N 1860 0 1860 350 {}
C {lab_pin.sym} 1700 380 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 380 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1700 410 1700 480 {}
N 1860 410 1860 480 {}
T {SECOND PUMP} 2180 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=M25 L=2 W=9 nf=1 mult=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {second source: 18 units, holds Rb I2 against the scaled output stage} 2240 -360 0 0 0.2 0.2 {}
N 2220 -430 2220 -480 {}
C {lab_pin.sym} 2220 -400 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l47 sig_type=std_logic lab=pref}
N 2220 -370 2220 -300 {}
N 2220 -300 2380 -300 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -200 0 0 {name=M26 L=0.35 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {switch: lvt, twice the width for headroom at the larger current} 1950 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -200 0 0 {name=M27 L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {idle: to vss} 2400 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 -200 0 0 {name=l48 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2340 -200 0 0 {name=l49 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2220 -200 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -200 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 2220 -300 2220 -230 {}
N 2380 -300 2380 -230 {}
C {lab_pin.sym} 2380 -170 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M29 L=0.15 W=5.04 nf=1 mult=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch: 12x min, headroom at the larger current} 1970 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 200 0 0 {name=M30 L=0.15 W=5.04 nf=1 mult=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {idle: from vdd} 2400 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 200 0 0 {name=l53 sig_type=std_logic lab=up}
C {lab_pin.sym} 2340 200 0 0 {name=l54 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2220 200 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 200 0 1 {name=l56 sig_type=std_logic lab=vss}
N 2220 -170 2220 0 {}
N 2220 0 2220 170 {}
N 2220 0 2260 0 {}
C {lab_pin.sym} 2260 0 0 1 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2380 170 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 2220 230 2220 300 {}
N 2380 230 2380 300 {}
N 2220 300 2380 300 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M28 L=2 W=9 nf=1 mult=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second sink: 18 units} 2240 460 0 0 0.2 0.2 {}
N 2220 300 2220 370 {}
C {lab_pin.sym} 2180 400 0 0 {name=l59 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2220 400 0 1 {name=l60 sig_type=std_logic lab=vss}
N 2220 430 2220 480 {}
T {SWITCH DRIVERS} 2580 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter: min} 2640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter: min} 2640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -200 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 200 0 1 {name=l62 sig_type=std_logic lab=vss}
N 2620 -230 2620 -480 {}
N 2620 230 2620 480 {}
N 2580 -200 2560 -200 {}
N 2560 -200 2560 0 {}
N 2560 0 2560 200 {}
N 2560 200 2580 200 {}
N 2560 0 2520 0 {}
C {lab_pin.sym} 2520 0 0 0 {name=l63 sig_type=std_logic lab=up}
N 2620 -170 2620 0 {}
N 2620 0 2620 170 {}
N 2620 0 2660 0 {}
C {lab_pin.sym} 2660 0 0 1 {name=l64 sig_type=std_logic lab=upl}
C {sky130_fd_pr/pfet_01v8.sym} 2840 -200 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter: min} 2880 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 200 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter: min} 2880 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2860 -200 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 200 0 1 {name=l66 sig_type=std_logic lab=vss}
N 2860 -230 2860 -480 {}
N 2860 230 2860 480 {}
N 2820 -200 2800 -200 {}
N 2800 -200 2800 0 {}
N 2800 0 2800 200 {}
N 2800 200 2820 200 {}
N 2800 0 2760 0 {}
C {lab_pin.sym} 2760 0 0 0 {name=l67 sig_type=std_logic lab=dn}
N 2860 -170 2860 0 {}
N 2860 0 2860 170 {}
N 2860 0 2900 0 {}
C {lab_pin.sym} 2900 0 0 1 {name=l68 sig_type=std_logic lab=dnl}
T {A dn and up that pass a local inverter steer the idle side a gate delay late,} 2580 -620 0 0 0.2 0.2 {}
T {so the idle branch breaks after its output branch has taken the unit.} 2580 -595 0 0 0.2 0.2 {}
N -60 -480 20 -480 {}
N 20 -480 260 -480 {}
N 260 -480 500 -480 {}
N 500 -480 900 -480 {}
N 900 -480 1820 -480 {}
N 1820 -480 2220 -480 {}
N 2220 -480 2620 -480 {}
N 2620 -480 2860 -480 {}
C {lab_pin.sym} -60 -480 0 0 {name=l69 sig_type=std_logic lab=vdd}
N -60 480 20 480 {}
N 20 480 260 480 {}
N 260 480 500 480 {}
N 500 480 660 480 {}
N 660 480 900 480 {}
N 900 480 1700 480 {}
N 1700 480 1860 480 {}
N 1860 480 2220 480 {}
N 2220 480 2620 480 {}
N 2620 480 2860 480 {}
C {lab_pin.sym} -60 480 0 0 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 200 680 0 0 {name=Cw1 m=1 value=5f}
T {wire: estimated load} 220 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 650 0 1 {name=l71 sig_type=std_logic lab=pref}
C {lab_pin.sym} 200 710 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {capa.sym} 460 680 0 0 {name=Cw2 m=1 value=5f}
T {wire: estimated load} 480 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 650 0 1 {name=l73 sig_type=std_logic lab=nref}
C {lab_pin.sym} 460 710 0 1 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 720 680 0 0 {name=Cw3 m=1 value=3f}
T {wire: estimated load} 740 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 650 0 1 {name=l75 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 720 710 0 1 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 980 680 0 0 {name=Cw4 m=1 value=2f}
T {wire: estimated load} 1000 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 650 0 1 {name=l77 sig_type=std_logic lab=upl}
C {lab_pin.sym} 980 710 0 1 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 1240 680 0 0 {name=Cw5 m=1 value=2f}
T {wire: estimated load} 1260 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 650 0 1 {name=l79 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 1240 710 0 1 {name=l80 sig_type=std_logic lab=vss}
N 2860 -480 3120 -480 {}
N 3120 -480 3360 -480 {}
N 2860 480 3120 480 {}
N 3120 480 3360 480 {}
N 3360 480 3600 480 {}
C {lab_pin.sym} 620 200 0 0 {name=l81 sig_type=std_logic lab=floor}
T {MAIN PUMP REFERENCE} 3080 -560 0 0 0.3 0.3 {}
T {The second pump's 18-unit mirrors swing their drains by 0.6 to 0.7 V at every pulse, and on a shared} 3080 -770 0 0 0.2 0.2 {}
T {reference their gate charge moved the main pump's current by some percent during the pulse (about} 3080 -745 0 0 0.2 0.2 {}
T {+0.7 fC a cycle at ff, 125 C, 1.71 V). The main pump and the buffer take this copy of their own.} 3080 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -400 0 0 {name=M36 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode: as M3} 3140 -460 0 0 0.2 0.2 {}
N 3120 -430 3120 -480 {}
C {lab_pin.sym} 3120 -400 0 1 {name=l82 sig_type=std_logic lab=vdd}
N 3120 -370 3120 -340 {}
N 3080 -400 3060 -400 {}
N 3060 -400 3060 -340 {}
N 3060 -340 3120 -340 {}
C {lab_pin.sym} 3120 -340 0 1 {name=l83 sig_type=std_logic lab=pref_main}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -220 0 0 {name=M35 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode: as M2} 3140 -180 0 0 0.2 0.2 {}
N 3120 -340 3120 -250 {}
C {lab_pin.sym} 3080 -220 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 -220 0 1 {name=l85 sig_type=std_logic lab=vss}
N 3120 -190 3120 350 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 380 0 0 {name=M34 L=2 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ref: as M1} 3140 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 3080 380 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3120 380 0 1 {name=l87 sig_type=std_logic lab=vss}
N 3120 410 3120 480 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3340 -400 0 0 {name=M37 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror: as M4} 3380 -360 0 0 0.2 0.2 {}
N 3360 -430 3360 -480 {}
C {lab_pin.sym} 3360 -400 0 1 {name=l88 sig_type=std_logic lab=vdd}
N 3120 -340 3300 -340 {}
N 3300 -340 3300 -400 {}
N 3300 -400 3320 -400 {}
N 3360 -370 3360 320 {}
N 3360 320 3360 350 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 380 0 0 {name=M38 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode: as M5} 3380 320 0 0 0.2 0.2 {}
N 3320 380 3320 320 {}
N 3320 320 3360 320 {}
C {lab_pin.sym} 3360 320 0 1 {name=l89 sig_type=std_logic lab=nref_main}
C {lab_pin.sym} 3360 380 0 1 {name=l90 sig_type=std_logic lab=vss}
N 3360 410 3360 480 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 200 0 0 {name=M39 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {floor: as M33} 3620 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 170 0 1 {name=l91 sig_type=std_logic lab=pref_main}
C {lab_pin.sym} 3560 200 0 0 {name=l92 sig_type=std_logic lab=floor}
C {lab_pin.sym} 3600 200 0 1 {name=l93 sig_type=std_logic lab=vss}
N 3600 230 3600 480 {}
C {capa.sym} 1500 680 0 0 {name=Cw6 m=1 value=5f}
T {wire: estimated load} 1520 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 650 0 1 {name=l94 sig_type=std_logic lab=pref_main}
C {lab_pin.sym} 1500 710 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {capa.sym} 1760 680 0 0 {name=Cw7 m=1 value=5f}
T {wire: estimated load} 1780 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 650 0 1 {name=l96 sig_type=std_logic lab=nref_main}
C {lab_pin.sym} 1760 710 0 1 {name=l97 sig_type=std_logic lab=vss}
