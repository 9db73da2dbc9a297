v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -160 480 -160 {}
C {lab_pin.sym} -120 -160 0 0 {name=l1 lab=vdd}
N -120 100 480 100 {}
C {lab_pin.sym} -120 100 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -130 20 -160 {}
N 20 -10 20 0 {lab=t1_n}
N 20 0 20 10 {lab=t1_n}
N 20 0 120 0 {lab=t1_n}
N 120 0 120 10 {lab=t1_n}
N 20 70 20 100 {}
N 120 70 120 100 {}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=b1}
C {lab_pin.sym} -20 -40 0 0 {name=l4 lab=b0}
C {lab_pin.sym} -20 40 0 0 {name=l5 lab=b1}
C {lab_pin.sym} 80 40 0 0 {name=l6 lab=b0}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 40 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l10 lab=vss}
N 120 0 230 0 {lab=t1_n}
C {sky130_fd_pr/pfet_01v8.sym} 250 -40 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 40 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 270 -70 270 -160 {}
N 270 70 270 100 {}
N 230 -40 230 0 {lab=t1_n}
N 230 0 230 40 {lab=t1_n}
N 270 -10 270 0 {lab=t1}
N 270 0 270 10 {lab=t1}
C {lab_pin.sym} 270 -40 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 270 40 0 1 {name=l12 lab=vss}
N 270 0 400 0 {lab=t1}
C {lab_pin.sym} 400 0 0 1 {name=l13 lab=t1}
T {B1 OR B0} -120 -230 0 0 0.25 0.25 {}
T {M1, M2: series pair at twice the width} -120 -200 0 0 0.2 0.2 {}
T {M3, M4: minimum} 40 75 0 0 0.2 0.2 {}
T {M5, M6: drive 16 switch gates} 290 -80 0 0 0.2 0.2 {}
N -120 300 480 300 {}
C {lab_pin.sym} -120 300 0 0 {name=l14 lab=vdd}
N -120 560 480 560 {}
C {lab_pin.sym} -120 560 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 330 20 300 {}
N 120 330 120 300 {}
N 20 390 20 400 {lab=t3_n}
N 20 400 20 410 {lab=t3_n}
N 20 400 120 400 {lab=t3_n}
N 120 390 120 400 {lab=t3_n}
N 20 530 20 560 {}
C {lab_pin.sym} -20 360 0 0 {name=l16 lab=b1}
C {lab_pin.sym} 80 360 0 0 {name=l17 lab=b0}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=b1}
C {lab_pin.sym} -20 500 0 0 {name=l19 lab=b0}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 120 360 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l23 lab=vss}
N 120 400 230 400 {lab=t3_n}
C {sky130_fd_pr/pfet_01v8.sym} 250 360 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 440 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 270 330 270 300 {}
N 270 470 270 560 {}
N 230 360 230 400 {lab=t3_n}
N 230 400 230 440 {lab=t3_n}
N 270 390 270 400 {lab=t3}
N 270 400 270 410 {lab=t3}
C {lab_pin.sym} 270 360 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 270 440 0 1 {name=l25 lab=vss}
N 270 400 400 400 {lab=t3}
C {lab_pin.sym} 400 400 0 1 {name=l26 lab=t3}
T {B1 AND B0} -120 230 0 0 0.25 0.25 {}
T {M7, M8: minimum} -120 260 0 0 0.2 0.2 {}
T {M9, M10: series pair at twice the width} 40 585 0 0 0.2 0.2 {}
T {M11, M12: drive 16 switch gates} 290 320 0 0 0.2 0.2 {}
T {Band 1 and up switch the first weight in, band 2 and up the second (b1 itself), band 3 the third.} -120 -320 0 0 0.2 0.2 {}
T {The band bits are static between band changes, so every gate is near minimum size.} -120 -295 0 0 0.2 0.2 {}
C {ipin.sym} 40 -420 0 0 {name=p1 lab=b1}
C {ipin.sym} 160 -420 0 0 {name=p2 lab=b0}
C {opin.sym} 280 -420 0 0 {name=p3 lab=t1}
C {opin.sym} 400 -420 0 0 {name=p4 lab=t3}
C {iopin.sym} 520 -420 0 0 {name=p5 lab=vdd}
C {iopin.sym} 640 -420 0 0 {name=p6 lab=vss}
