v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.15 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ladder_top}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=force_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {ladder gate: hvt for low leakage, wide to keep the taps at 0.26, 0.40, 0.52 of vdd} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.5 W=90 nf=1 mult=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=ladder_bottom}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=force}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {ladder gate: long L for low leakage, wide to keep the taps at 0.26, 0.40, 0.52 of vdd} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 0 0 0 {name=R1 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ladder1}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=ladder_bottom}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 0 0 0 {name=R2 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l12 lab=ladder2}
C {lab_pin.sym} 900 30 0 0 {name=l13 lab=ladder1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 0 0 0 {name=R3 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=ladder3}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=ladder2}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 0 0 0 {name=R4 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l18 lab=ladder4}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=ladder3}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 0 0 0 {name=R5 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l21 lab=ladder5}
C {lab_pin.sym} 1800 30 0 0 {name=l22 lab=ladder4}
C {lab_pin.sym} 1780 0 0 0 {name=l23 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 0 0 0 {name=R6 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l24 lab=ladder6}
C {lab_pin.sym} 2100 30 0 0 {name=l25 lab=ladder5}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 0 0 0 {name=R7 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l27 lab=ladder7}
C {lab_pin.sym} 2400 30 0 0 {name=l28 lab=ladder6}
C {lab_pin.sym} 2380 0 0 0 {name=l29 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 0 0 0 {name=R8 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l30 lab=ladder8}
C {lab_pin.sym} 2700 30 0 0 {name=l31 lab=ladder7}
C {lab_pin.sym} 2680 0 0 0 {name=l32 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 260 0 0 {name=R9 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l33 lab=ladder9}
C {lab_pin.sym} 0 290 0 0 {name=l34 lab=ladder8}
C {lab_pin.sym} -20 260 0 0 {name=l35 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 260 0 0 {name=R10 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l36 lab=ladder10}
C {lab_pin.sym} 300 290 0 0 {name=l37 lab=ladder9}
C {lab_pin.sym} 280 260 0 0 {name=l38 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 260 0 0 {name=R11 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l39 lab=ladder11}
C {lab_pin.sym} 600 290 0 0 {name=l40 lab=ladder10}
C {lab_pin.sym} 580 260 0 0 {name=l41 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 260 0 0 {name=R12 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l42 lab=ladder12}
C {lab_pin.sym} 900 290 0 0 {name=l43 lab=ladder11}
C {lab_pin.sym} 880 260 0 0 {name=l44 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 260 0 0 {name=R13 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l45 lab=tap_low}
C {lab_pin.sym} 1200 290 0 0 {name=l46 lab=ladder12}
C {lab_pin.sym} 1180 260 0 0 {name=l47 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 260 0 0 {name=R14 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l48 lab=ladder14}
C {lab_pin.sym} 1500 290 0 0 {name=l49 lab=tap_low}
C {lab_pin.sym} 1480 260 0 0 {name=l50 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 260 0 0 {name=R15 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 0 {name=l51 lab=ladder15}
C {lab_pin.sym} 1800 290 0 0 {name=l52 lab=ladder14}
C {lab_pin.sym} 1780 260 0 0 {name=l53 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1740 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 260 0 0 {name=R16 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l54 lab=ladder16}
C {lab_pin.sym} 2100 290 0 0 {name=l55 lab=ladder15}
C {lab_pin.sym} 2080 260 0 0 {name=l56 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2040 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 260 0 0 {name=R17 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2400 230 0 0 {name=l57 lab=ladder17}
C {lab_pin.sym} 2400 290 0 0 {name=l58 lab=ladder16}
C {lab_pin.sym} 2380 260 0 0 {name=l59 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 260 0 0 {name=R18 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2700 230 0 0 {name=l60 lab=ladder18}
C {lab_pin.sym} 2700 290 0 0 {name=l61 lab=ladder17}
C {lab_pin.sym} 2680 260 0 0 {name=l62 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2640 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 520 0 0 {name=R19 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l63 lab=ladder19}
C {lab_pin.sym} 0 550 0 0 {name=l64 lab=ladder18}
C {lab_pin.sym} -20 520 0 0 {name=l65 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 520 0 0 {name=R20 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l66 lab=tap_mid}
C {lab_pin.sym} 300 550 0 0 {name=l67 lab=ladder19}
C {lab_pin.sym} 280 520 0 0 {name=l68 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 520 0 0 {name=R21 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l69 lab=ladder21}
C {lab_pin.sym} 600 550 0 0 {name=l70 lab=tap_mid}
C {lab_pin.sym} 580 520 0 0 {name=l71 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 520 0 0 {name=R22 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l72 lab=ladder22}
C {lab_pin.sym} 900 550 0 0 {name=l73 lab=ladder21}
C {lab_pin.sym} 880 520 0 0 {name=l74 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 520 0 0 {name=R23 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l75 lab=ladder23}
C {lab_pin.sym} 1200 550 0 0 {name=l76 lab=ladder22}
C {lab_pin.sym} 1180 520 0 0 {name=l77 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 520 0 0 {name=R24 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l78 lab=ladder24}
C {lab_pin.sym} 1500 550 0 0 {name=l79 lab=ladder23}
C {lab_pin.sym} 1480 520 0 0 {name=l80 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 520 0 0 {name=R25 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1800 490 0 0 {name=l81 lab=ladder25}
C {lab_pin.sym} 1800 550 0 0 {name=l82 lab=ladder24}
C {lab_pin.sym} 1780 520 0 0 {name=l83 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1740 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 520 0 0 {name=R26 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l84 lab=tap_high}
C {lab_pin.sym} 2100 550 0 0 {name=l85 lab=ladder25}
C {lab_pin.sym} 2080 520 0 0 {name=l86 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2040 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 520 0 0 {name=R27 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2400 490 0 0 {name=l87 lab=ladder27}
C {lab_pin.sym} 2400 550 0 0 {name=l88 lab=tap_high}
C {lab_pin.sym} 2380 520 0 0 {name=l89 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 520 0 0 {name=R28 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2700 490 0 0 {name=l90 lab=ladder28}
C {lab_pin.sym} 2700 550 0 0 {name=l91 lab=ladder27}
C {lab_pin.sym} 2680 520 0 0 {name=l92 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 780 0 0 {name=R29 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l93 lab=ladder29}
C {lab_pin.sym} 0 810 0 0 {name=l94 lab=ladder28}
C {lab_pin.sym} -20 780 0 0 {name=l95 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 780 0 0 {name=R30 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l96 lab=ladder30}
C {lab_pin.sym} 300 810 0 0 {name=l97 lab=ladder29}
C {lab_pin.sym} 280 780 0 0 {name=l98 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 780 0 0 {name=R31 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l99 lab=ladder31}
C {lab_pin.sym} 600 810 0 0 {name=l100 lab=ladder30}
C {lab_pin.sym} 580 780 0 0 {name=l101 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 780 0 0 {name=R32 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l102 lab=ladder32}
C {lab_pin.sym} 900 810 0 0 {name=l103 lab=ladder31}
C {lab_pin.sym} 880 780 0 0 {name=l104 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 780 0 0 {name=R33 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l105 lab=ladder33}
C {lab_pin.sym} 1200 810 0 0 {name=l106 lab=ladder32}
C {lab_pin.sym} 1180 780 0 0 {name=l107 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 780 0 0 {name=R34 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l108 lab=ladder34}
C {lab_pin.sym} 1500 810 0 0 {name=l109 lab=ladder33}
C {lab_pin.sym} 1480 780 0 0 {name=l110 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 780 0 0 {name=R35 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1800 750 0 0 {name=l111 lab=ladder35}
C {lab_pin.sym} 1800 810 0 0 {name=l112 lab=ladder34}
C {lab_pin.sym} 1780 780 0 0 {name=l113 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 780 0 0 {name=R36 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2100 750 0 0 {name=l114 lab=ladder36}
C {lab_pin.sym} 2100 810 0 0 {name=l115 lab=ladder35}
C {lab_pin.sym} 2080 780 0 0 {name=l116 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 780 0 0 {name=R37 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2400 750 0 0 {name=l117 lab=ladder37}
C {lab_pin.sym} 2400 810 0 0 {name=l118 lab=ladder36}
C {lab_pin.sym} 2380 780 0 0 {name=l119 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 780 0 0 {name=R38 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2700 750 0 0 {name=l120 lab=ladder38}
C {lab_pin.sym} 2700 810 0 0 {name=l121 lab=ladder37}
C {lab_pin.sym} 2680 780 0 0 {name=l122 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1040 0 0 {name=R39 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l123 lab=ladder39}
C {lab_pin.sym} 0 1070 0 0 {name=l124 lab=ladder38}
C {lab_pin.sym} -20 1040 0 0 {name=l125 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 1040 0 0 {name=R40 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 300 1010 0 0 {name=l126 lab=ladder40}
C {lab_pin.sym} 300 1070 0 0 {name=l127 lab=ladder39}
C {lab_pin.sym} 280 1040 0 0 {name=l128 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 1040 0 0 {name=R41 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 600 1010 0 0 {name=l129 lab=ladder41}
C {lab_pin.sym} 600 1070 0 0 {name=l130 lab=ladder40}
C {lab_pin.sym} 580 1040 0 0 {name=l131 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 540 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 1040 0 0 {name=R42 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 900 1010 0 0 {name=l132 lab=ladder42}
C {lab_pin.sym} 900 1070 0 0 {name=l133 lab=ladder41}
C {lab_pin.sym} 880 1040 0 0 {name=l134 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 840 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 1040 0 0 {name=R43 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1200 1010 0 0 {name=l135 lab=ladder43}
C {lab_pin.sym} 1200 1070 0 0 {name=l136 lab=ladder42}
C {lab_pin.sym} 1180 1040 0 0 {name=l137 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 1040 0 0 {name=R44 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1500 1010 0 0 {name=l138 lab=ladder44}
C {lab_pin.sym} 1500 1070 0 0 {name=l139 lab=ladder43}
C {lab_pin.sym} 1480 1040 0 0 {name=l140 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1440 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 1040 0 0 {name=R45 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 1800 1010 0 0 {name=l141 lab=ladder45}
C {lab_pin.sym} 1800 1070 0 0 {name=l142 lab=ladder44}
C {lab_pin.sym} 1780 1040 0 0 {name=l143 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 1740 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 1040 0 0 {name=R46 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 0 {name=l144 lab=ladder46}
C {lab_pin.sym} 2100 1070 0 0 {name=l145 lab=ladder45}
C {lab_pin.sym} 2080 1040 0 0 {name=l146 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2040 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 1040 0 0 {name=R47 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2400 1010 0 0 {name=l147 lab=ladder47}
C {lab_pin.sym} 2400 1070 0 0 {name=l148 lab=ladder46}
C {lab_pin.sym} 2380 1040 0 0 {name=l149 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2340 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 1040 0 0 {name=R48 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 2700 1010 0 0 {name=l150 lab=ladder48}
C {lab_pin.sym} 2700 1070 0 0 {name=l151 lab=ladder47}
C {lab_pin.sym} 2680 1040 0 0 {name=l152 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 2640 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1300 0 0 {name=R49 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l153 lab=ladder49}
C {lab_pin.sym} 0 1330 0 0 {name=l154 lab=ladder48}
C {lab_pin.sym} -20 1300 0 0 {name=l155 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} -60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 1300 0 0 {name=R50 L=1.5 model=res_high_po_5p73 mult=1 spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l156 lab=ladder_top}
C {lab_pin.sym} 300 1330 0 0 {name=l157 lab=ladder49}
C {lab_pin.sym} 280 1300 0 0 {name=l158 lab=vss}
T {unit: 1/50 of vdd, 5.73 um wide for 1.9 kOhm at the mid tap} 240 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l159 lab=force_b}
C {lab_pin.sym} 580 1300 0 0 {name=l160 lab=force}
C {lab_pin.sym} 620 1330 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 620 1300 0 1 {name=l162 lab=vss}
T {inverter: minimum} 540 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l163 lab=force_b}
C {lab_pin.sym} 880 1300 0 0 {name=l164 lab=force}
C {lab_pin.sym} 920 1270 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 920 1300 0 1 {name=l166 lab=vdd}
T {inverter: minimum} 840 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l167 lab=sel0_b}
C {lab_pin.sym} 1180 1300 0 0 {name=l168 lab=sel0}
C {lab_pin.sym} 1220 1330 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l170 lab=vss}
T {inverter: minimum} 1140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 1 {name=l171 lab=sel0_b}
C {lab_pin.sym} 1480 1300 0 0 {name=l172 lab=sel0}
C {lab_pin.sym} 1520 1270 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1520 1300 0 1 {name=l174 lab=vdd}
T {inverter: minimum} 1440 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l175 lab=sel1_b}
C {lab_pin.sym} 1780 1300 0 0 {name=l176 lab=sel1}
C {lab_pin.sym} 1820 1330 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1820 1300 0 1 {name=l178 lab=vss}
T {inverter: minimum} 1740 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l179 lab=sel1_b}
C {lab_pin.sym} 2080 1300 0 0 {name=l180 lab=sel1}
C {lab_pin.sym} 2120 1270 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2120 1300 0 1 {name=l182 lab=vdd}
T {inverter: minimum} 2040 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1300 0 0 {name=M9 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l183 lab=pick0}
C {lab_pin.sym} 2380 1300 0 0 {name=l184 lab=sel0_b}
C {lab_pin.sym} 2420 1330 0 1 {name=l185 lab=tap_low}
C {lab_pin.sym} 2420 1300 0 1 {name=l186 lab=vss}
T {gate: low end, low Vt to pass 0.9 V at ss, -40 C} 2340 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1300 0 0 {name=M10 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 1330 0 1 {name=l187 lab=pick0}
C {lab_pin.sym} 2680 1300 0 0 {name=l188 lab=sel0}
C {lab_pin.sym} 2720 1270 0 1 {name=l189 lab=tap_low}
C {lab_pin.sym} 2720 1300 0 1 {name=l190 lab=vdd}
T {gate: low end, low Vt to pass 0.9 V at ss, -40 C} 2640 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=M11 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l191 lab=pick0}
C {lab_pin.sym} -20 1560 0 0 {name=l192 lab=sel0}
C {lab_pin.sym} 20 1590 0 1 {name=l193 lab=tap_mid}
C {lab_pin.sym} 20 1560 0 1 {name=l194 lab=vss}
T {gate: mid, low Vt to pass 0.9 V at ss, -40 C} -60 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1560 0 0 {name=M12 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1590 0 1 {name=l195 lab=pick0}
C {lab_pin.sym} 280 1560 0 0 {name=l196 lab=sel0_b}
C {lab_pin.sym} 320 1530 0 1 {name=l197 lab=tap_mid}
C {lab_pin.sym} 320 1560 0 1 {name=l198 lab=vdd}
T {gate: mid, low Vt to pass 0.9 V at ss, -40 C} 240 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1560 0 0 {name=M13 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l199 lab=pick1}
C {lab_pin.sym} 580 1560 0 0 {name=l200 lab=sel1_b}
C {lab_pin.sym} 620 1590 0 1 {name=l201 lab=pick0}
C {lab_pin.sym} 620 1560 0 1 {name=l202 lab=vss}
T {gate: low end or mid, low Vt to pass 0.9 V at ss, -40 C} 540 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1560 0 0 {name=M14 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1590 0 1 {name=l203 lab=pick1}
C {lab_pin.sym} 880 1560 0 0 {name=l204 lab=sel1}
C {lab_pin.sym} 920 1530 0 1 {name=l205 lab=pick0}
C {lab_pin.sym} 920 1560 0 1 {name=l206 lab=vdd}
T {gate: low end or mid, low Vt to pass 0.9 V at ss, -40 C} 840 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1560 0 0 {name=M15 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l207 lab=pick1}
C {lab_pin.sym} 1180 1560 0 0 {name=l208 lab=sel1}
C {lab_pin.sym} 1220 1590 0 1 {name=l209 lab=tap_high}
C {lab_pin.sym} 1220 1560 0 1 {name=l210 lab=vss}
T {gate: high end, low Vt to pass 0.9 V at ss, -40 C} 1140 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1560 0 0 {name=M16 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1590 0 1 {name=l211 lab=pick1}
C {lab_pin.sym} 1480 1560 0 0 {name=l212 lab=sel1_b}
C {lab_pin.sym} 1520 1530 0 1 {name=l213 lab=tap_high}
C {lab_pin.sym} 1520 1560 0 1 {name=l214 lab=vdd}
T {gate: high end, low Vt to pass 0.9 V at ss, -40 C} 1440 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=M17 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l215 lab=vctrl}
C {lab_pin.sym} 1780 1560 0 0 {name=l216 lab=force}
C {lab_pin.sym} 1820 1590 0 1 {name=l217 lab=pick1}
C {lab_pin.sym} 1820 1560 0 1 {name=l218 lab=vss}
T {output gate: long L for leakage, wide for the low tap} 1740 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1560 0 0 {name=M18 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 1 {name=l219 lab=vctrl}
C {lab_pin.sym} 2080 1560 0 0 {name=l220 lab=force_b}
C {lab_pin.sym} 2120 1530 0 1 {name=l221 lab=pick1}
C {lab_pin.sym} 2120 1560 0 1 {name=l222 lab=vdd}
T {output gate: low Vt to pass 0.9 V at ss, -40 C} 2040 1620 0 0 0.2 0.2 {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=force}
C {ipin.sym} 160 -300 0 0 {name=p2 lab=sel1}
C {ipin.sym} 280 -300 0 0 {name=p3 lab=sel0}
C {iopin.sym} 400 -300 0 0 {name=p4 lab=vctrl}
C {iopin.sym} 520 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 640 -300 0 0 {name=p6 lab=vss}
