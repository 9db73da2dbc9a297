v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 0 500 0 {}
C {lab_pin.sym} -120 0 0 0 {name=l1 lab=outp}
N -120 240 500 240 {}
C {lab_pin.sym} -120 240 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C1 model=cap_mim_m3_1 W=2.1 L=2.1 MF=3 spiceprefix=X}
N 0 0 0 30 {}
N 0 90 0 120 {lab=plate0p}
N 0 120 0 150 {lab=plate0p}
C {sky130_fd_pr/nfet_01v8.sym} -20 180 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 210 0 240 {}
C {lab_pin.sym} -40 180 0 0 {name=l3 lab=b0}
C {lab_pin.sym} 0 180 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 60 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 100 0 100 30 {}
N 100 90 100 120 {}
N 100 120 0 120 {}
C {lab_pin.sym} 60 60 0 0 {name=l5 lab=b0}
C {lab_pin.sym} 100 60 0 1 {name=l6 lab=vdd}
T {C1: 3 units, b0} -110 45 0 0 0.2 0.2 {}
T {M1: Ron x C about 15 ps by hand} -110 255 0 0 0.2 0.2 {}
T {M5: holds plate at ring level} 130 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 60 0 0 {name=C2 model=cap_mim_m3_1 W=2.1 L=2.1 MF=4 spiceprefix=X}
N 300 0 300 30 {}
N 300 90 300 120 {lab=plate1p}
N 300 120 300 150 {lab=plate1p}
C {sky130_fd_pr/nfet_01v8.sym} 280 180 0 0 {name=M2 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 210 300 240 {}
C {lab_pin.sym} 260 180 0 0 {name=l7 lab=b1}
C {lab_pin.sym} 300 180 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 60 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 400 0 400 30 {}
N 400 90 400 120 {}
N 400 120 300 120 {}
C {lab_pin.sym} 360 60 0 0 {name=l9 lab=b1}
C {lab_pin.sym} 400 60 0 1 {name=l10 lab=vdd}
T {C2: 4 units, b1} 190 45 0 0 0.2 0.2 {}
T {M2: Ron x C about 15 ps by hand} 190 255 0 0 0.2 0.2 {}
T {M6: holds plate at ring level} 430 45 0 0 0.2 0.2 {}
N -120 420 500 420 {}
C {lab_pin.sym} -120 420 0 0 {name=l11 lab=outn}
N -120 660 500 660 {}
C {lab_pin.sym} -120 660 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C3 model=cap_mim_m3_1 W=2.1 L=2.1 MF=3 spiceprefix=X}
N 0 420 0 450 {}
N 0 510 0 540 {lab=plate0n}
N 0 540 0 570 {lab=plate0n}
C {sky130_fd_pr/nfet_01v8.sym} -20 600 0 0 {name=M3 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 630 0 660 {}
C {lab_pin.sym} -40 600 0 0 {name=l13 lab=b0}
C {lab_pin.sym} 0 600 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 480 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 100 420 100 450 {}
N 100 510 100 540 {}
N 100 540 0 540 {}
C {lab_pin.sym} 60 480 0 0 {name=l15 lab=b0}
C {lab_pin.sym} 100 480 0 1 {name=l16 lab=vdd}
T {C3: 3 units, b0} -110 465 0 0 0.2 0.2 {}
T {M3: Ron x C about 15 ps by hand} -110 675 0 0 0.2 0.2 {}
T {M7: holds plate at ring level} 130 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 480 0 0 {name=C4 model=cap_mim_m3_1 W=2.1 L=2.1 MF=4 spiceprefix=X}
N 300 420 300 450 {}
N 300 510 300 540 {lab=plate1n}
N 300 540 300 570 {lab=plate1n}
C {sky130_fd_pr/nfet_01v8.sym} 280 600 0 0 {name=M4 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 630 300 660 {}
C {lab_pin.sym} 260 600 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 300 600 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 480 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 400 420 400 450 {}
N 400 510 400 540 {}
N 400 540 300 540 {}
C {lab_pin.sym} 360 480 0 0 {name=l19 lab=b1}
C {lab_pin.sym} 400 480 0 1 {name=l20 lab=vdd}
T {C4: 4 units, b1} 190 465 0 0 0.2 0.2 {}
T {M4: Ron x C about 15 ps by hand} 190 675 0 0 0.2 0.2 {}
T {M8: holds plate at ring level} 430 465 0 0 0.2 0.2 {}
T {Weights are 3 and 4 units rather than 1 and 2, because binary steps leave no glide band at ff, 125 C, 1.71 V.} -120 -120 0 0 0.2 0.2 {}
T {An open switch leaves its plate tied to the ring node through the small PMOS, which keeps the plate from drifting.} -120 -95 0 0 0.2 0.2 {}
T {The plate is not pulled to vdd, which would put up to 2.6 V across the switch from gate to drain.} -120 -70 0 0 0.2 0.2 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} 160 -300 0 0 {name=p2 lab=outn}
C {ipin.sym} 280 -300 0 0 {name=p3 lab=b0}
C {ipin.sym} 400 -300 0 0 {name=p4 lab=b1}
C {iopin.sym} 520 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 640 -300 0 0 {name=p6 lab=vss}
