v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vctrl}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=vbp}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=31 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vdd}
T {C1: 31 x 30x30 units, 1.5 MHz at N 16} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=15.0 MF=3 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=vdd}
T {C2: 3 x 30x15 units, pole about 10x bandwidth} 300 40 0 0 0.2 0.2 {}
C {capa.sym} 520 0 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=vdd}
T {wire: estimated load} 560 40 0 0 0.2 0.2 {}
C {capa.sym} 780 0 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=vdd}
T {wire: estimated load} 820 40 0 0 0.2 0.2 {}
