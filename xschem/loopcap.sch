v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vctrl}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=vbp}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=44 spiceprefix=X}
T {C1: 44 x 30x30 um, 80 pF, for 1.8 dB peaking or less} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=15 MF=10 spiceprefix=X}
T {C2: 10 x 30x15 um, 9.2 pF, holds Rb C2 near its value before the output stage was tripled} 550 40 0 0 0.2 0.2 {}
C {capa.sym} 260 0 0 0 {name=Cw1 m=1 value=20f}
T {wire: estimated load} 280 40 0 0 0.2 0.2 {}
C {capa.sym} 780 0 0 0 {name=Cw2 m=1 value=20f}
T {wire: estimated load} 800 40 0 0 0.2 0.2 {}
N 0 30 0 120 {}
N 520 30 520 120 {}
N 260 30 260 120 {}
N 780 30 780 120 {}
N -80 120 0 120 {}
N 0 120 260 120 {}
N 260 120 520 120 {}
N 520 120 780 120 {}
C {lab_pin.sym} -80 120 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 0 -30 0 -120 {}
N 260 -30 260 -120 {}
N 0 -120 260 -120 {}
N 0 -120 -80 -120 {}
C {lab_pin.sym} -80 -120 0 0 {name=l2 sig_type=std_logic lab=vctrl}
N 520 -30 520 -80 {}
N 780 -30 780 -80 {}
N 520 -80 780 -80 {}
N 520 -80 440 -80 {}
C {lab_pin.sym} 440 -80 0 0 {name=l3 sig_type=std_logic lab=vbp}
