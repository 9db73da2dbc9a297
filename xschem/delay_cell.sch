v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 -220 440 -220 {}
C {lab_pin.sym} -80 -220 0 0 {name=l1 lab=vdd}
N -80 220 440 220 {}
C {lab_pin.sym} -80 220 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -140 0 0 {name=M1 L=0.4 W=3.3 nf=1 mult=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -140 0 0 {name=M2 L=0.4 W=3.3 nf=1 mult=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -140 0 0 {name=M4 L=0.4 W=3.3 nf=1 mult=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -140 0 0 {name=M3 L=0.4 W=3.3 nf=1 mult=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -220 20 -170 {}
N 140 -220 140 -170 {}
N 260 -220 260 -170 {}
N 380 -220 380 -170 {}
C {lab_pin.sym} 20 -140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 140 -140 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 260 -140 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -140 0 1 {name=l6 lab=vdd}
N -20 -140 -20 -100 {}
N -20 -100 20 -100 {}
N 20 -110 20 -100 {}
N 20 -100 140 -100 {}
N 140 -100 140 -110 {}
N 340 -140 340 -100 {}
N 340 -100 380 -100 {}
N 260 -110 260 -100 {}
N 260 -100 340 -100 {}
N 380 -100 380 -110 {}
C {lab_pin.sym} 100 -140 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 220 -140 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} -80 -100 0 0 {name=l9 lab=outn}
N -80 -100 -20 -100 {}
C {lab_pin.sym} 440 -100 0 1 {name=l10 lab=outp}
N 380 -100 440 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 20 0 0 {name=M5 L=0.35 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 20 0 0 {name=M6 L=0.35 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 140 -100 140 -10 {}
N 260 -100 260 -10 {}
C {lab_pin.sym} 100 20 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 220 20 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 140 20 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 260 20 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 140 0 0 {name=M7 L=2 W=160 nf=8 mult=1 ad=23.2 as=29 pd=162.32 ps=202.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 140 50 140 80 {}
N 140 80 200 80 {}
N 260 50 260 80 {}
N 260 80 200 80 {}
N 200 80 200 110 {}
C {lab_pin.sym} 200 80 0 1 {name=l15 lab=tail}
N 200 170 200 220 {}
C {lab_pin.sym} 160 140 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 200 140 0 1 {name=l17 lab=vss}
T {M1, M3: lvt 3.3/0.4, current for the longer pair at the same speed} -120 -200 0 0 0.2 0.2 {}
T {M2, M4: as M1} 90 -60 0 0 0.2 0.2 {}
T {M5, M6: L 0.35 for the speed of the drawn ring, 2 x 2 um} -60 50 0 0 0.2 0.2 {}
T {M7: L 2 for flicker, W/L 80 keeps vbn with the loads, eight fingers as drawn} -120 180 0 0 0.2 0.2 {}
C {ipin.sym} 40 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} 160 -360 0 0 {name=p2 lab=inn}
C {opin.sym} 280 -360 0 0 {name=p3 lab=outp}
C {opin.sym} 400 -360 0 0 {name=p4 lab=outn}
C {ipin.sym} 520 -360 0 0 {name=p5 lab=vbp}
C {ipin.sym} 640 -360 0 0 {name=p6 lab=vbn}
C {iopin.sym} 760 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} 880 -360 0 0 {name=p8 lab=vss}
