v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 0 800 0 {}
C {lab_pin.sym} -120 0 0 0 {name=l1 lab=outp}
N -120 240 800 240 {}
C {lab_pin.sym} -120 240 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C1 model=cap_mim_m3_1 W=2.28 L=5 MF=1 spiceprefix=X}
N 0 0 0 30 {}
N 0 90 0 120 {lab=plate1p}
N 0 120 0 150 {lab=plate1p}
C {sky130_fd_pr/nfet_01v8.sym} -20 180 0 0 {name=M1 L=0.15 W=0.84 nf=2 mult=1 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 210 0 240 {}
C {lab_pin.sym} -40 180 0 0 {name=l3 lab=t1}
C {lab_pin.sym} 0 180 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 60 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 100 0 100 30 {}
N 100 90 100 120 {}
N 100 120 0 120 {}
C {lab_pin.sym} 60 60 0 0 {name=l5 lab=t1}
C {lab_pin.sym} 100 60 0 1 {name=l6 lab=vdd}
T {C1: 2.2 units, in from band 1, one plate of 2.28 x 5; band 1 holds the glide at ff, 125 C, 1.71 V} -110 45 0 0 0.2 0.2 {}
T {M1: least width for two fingers, Ron C about 19 ps} -110 255 0 0 0.2 0.2 {}
T {M2: ties the open plate} 130 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 60 0 0 {name=C2 model=cap_mim_m3_1 W=2.28 L=4.56 MF=1 spiceprefix=X}
N 300 0 300 30 {}
N 300 90 300 120 {lab=plate2p}
N 300 120 300 150 {lab=plate2p}
C {sky130_fd_pr/nfet_01v8.sym} 280 180 0 0 {name=M3 L=0.15 W=0.84 nf=2 mult=1 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 210 300 240 {}
C {lab_pin.sym} 260 180 0 0 {name=l7 lab=t2}
C {lab_pin.sym} 300 180 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 60 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 400 0 400 30 {}
N 400 90 400 120 {}
N 400 120 300 120 {}
C {lab_pin.sym} 360 60 0 0 {name=l9 lab=t2}
C {lab_pin.sym} 400 60 0 1 {name=l10 lab=vdd}
T {C2: 2 units, in from band 2, one plate of 2.28 x 4.56} 190 45 0 0 0.2 0.2 {}
T {M3: least width for two fingers, Ron C about 17 ps} 190 255 0 0 0.2 0.2 {}
T {M4: ties the open plate} 430 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 60 0 0 {name=C3 model=cap_mim_m3_1 W=2.6 L=9 MF=1 spiceprefix=X}
N 600 0 600 30 {}
N 600 90 600 120 {lab=plate3p}
N 600 120 600 150 {lab=plate3p}
C {sky130_fd_pr/nfet_01v8.sym} 580 180 0 0 {name=M5 L=0.15 W=1.05 nf=2 mult=1 ad=0.1523 as=0.3045 pd=1.63 ps=3.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 210 600 240 {}
C {lab_pin.sym} 560 180 0 0 {name=l11 lab=t3}
C {lab_pin.sym} 600 180 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 60 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 700 0 700 30 {}
N 700 90 700 120 {}
N 700 120 600 120 {}
C {lab_pin.sym} 660 60 0 0 {name=l13 lab=t3}
C {lab_pin.sym} 700 60 0 1 {name=l14 lab=vdd}
T {C3: 4.5 units, in from band 3, one plate of 2.6 x 9; keeps band 3 20 MHz under 400 MHz at ff, 125 C, 1.89 V} 490 45 0 0 0.2 0.2 {}
T {M5: 0.23 um a unit in two fingers, Ron C about 30 ps} 490 255 0 0 0.2 0.2 {}
T {M6: ties the open plate} 730 75 0 0 0.2 0.2 {}
N -120 420 800 420 {}
C {lab_pin.sym} -120 420 0 0 {name=l15 lab=outn}
N -120 660 800 660 {}
C {lab_pin.sym} -120 660 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C4 model=cap_mim_m3_1 W=2.28 L=5 MF=1 spiceprefix=X}
N 0 420 0 450 {}
N 0 510 0 540 {lab=plate1n}
N 0 540 0 570 {lab=plate1n}
C {sky130_fd_pr/nfet_01v8.sym} -20 600 0 0 {name=M7 L=0.15 W=0.84 nf=2 mult=1 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 630 0 660 {}
C {lab_pin.sym} -40 600 0 0 {name=l17 lab=t1}
C {lab_pin.sym} 0 600 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 480 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 100 420 100 450 {}
N 100 510 100 540 {}
N 100 540 0 540 {}
C {lab_pin.sym} 60 480 0 0 {name=l19 lab=t1}
C {lab_pin.sym} 100 480 0 1 {name=l20 lab=vdd}
T {C4: as C1} -110 465 0 0 0.2 0.2 {}
T {M7: least width for two fingers, Ron C about 19 ps} -110 675 0 0 0.2 0.2 {}
T {M8: ties the open plate} 130 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 480 0 0 {name=C5 model=cap_mim_m3_1 W=2.28 L=4.56 MF=1 spiceprefix=X}
N 300 420 300 450 {}
N 300 510 300 540 {lab=plate2n}
N 300 540 300 570 {lab=plate2n}
C {sky130_fd_pr/nfet_01v8.sym} 280 600 0 0 {name=M9 L=0.15 W=0.84 nf=2 mult=1 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 630 300 660 {}
C {lab_pin.sym} 260 600 0 0 {name=l21 lab=t2}
C {lab_pin.sym} 300 600 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 480 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 400 420 400 450 {}
N 400 510 400 540 {}
N 400 540 300 540 {}
C {lab_pin.sym} 360 480 0 0 {name=l23 lab=t2}
C {lab_pin.sym} 400 480 0 1 {name=l24 lab=vdd}
T {C5: 2 units, in from band 2, one plate of 2.28 x 4.56} 190 465 0 0 0.2 0.2 {}
T {M9: least width for two fingers, Ron C about 17 ps} 190 675 0 0 0.2 0.2 {}
T {M10: ties the open plate} 430 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 480 0 0 {name=C6 model=cap_mim_m3_1 W=2.6 L=9 MF=1 spiceprefix=X}
N 600 420 600 450 {}
N 600 510 600 540 {lab=plate3n}
N 600 540 600 570 {lab=plate3n}
C {sky130_fd_pr/nfet_01v8.sym} 580 600 0 0 {name=M11 L=0.15 W=1.05 nf=2 mult=1 ad=0.1523 as=0.3045 pd=1.63 ps=3.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 630 600 660 {}
C {lab_pin.sym} 560 600 0 0 {name=l25 lab=t3}
C {lab_pin.sym} 600 600 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 480 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 700 420 700 450 {}
N 700 510 700 540 {}
N 700 540 600 540 {}
C {lab_pin.sym} 660 480 0 0 {name=l27 lab=t3}
C {lab_pin.sym} 700 480 0 1 {name=l28 lab=vdd}
T {C6: 4.5 units, in from band 3, one plate of 2.6 x 9; keeps band 3 20 MHz under 400 MHz at ff, 125 C, 1.89 V} 490 465 0 0 0.2 0.2 {}
T {M11: 0.23 um a unit in two fingers, Ron C about 30 ps} 490 675 0 0 0.2 0.2 {}
T {M12: ties the open plate} 730 495 0 0 0.2 0.2 {}
T {Weights of 2.2, 2 and 4.5 units are switched as a thermometer from band_decode, so bands 0 to 3 hold 0, 2.2, 4.2 and 8.7 units.} -120 -220 0 0 0.2 0.2 {}
T {A unit is one 2.28 x 2.28 um plate. C1 sets the glide band at ff, 125 C, 1.71 V (band 1) and C3 the slow end of band 3 at ff, 125 C, 1.89 V, on the drawn ring.} -120 -195 0 0 0.2 0.2 {}
T {Switches have their plate-side drain shared between two fingers, which halves the junction that every open switch hangs on the ring node in band 0.} -120 -170 0 0 0.2 0.2 {}
T {Two fingers need at least 0.84 um, so the two smaller weights get a lower Ron C than the third.} -120 -145 0 0 0.2 0.2 {}
T {Switch width does not decide whether the ring runs at the fs corner's slow end. The stop there is a common-mode latch of the stages, which the band cells cannot remove.} -120 -120 0 0 0.2 0.2 {}
T {An open switch leaves its plate tied to the ring node through the small PMOS, which keeps the plate from drifting.} -120 -95 0 0 0.2 0.2 {}
T {The plate is not pulled to vdd, which would put up to 2.6 V across the switch from gate to drain.} -120 -70 0 0 0.2 0.2 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} 160 -300 0 0 {name=p2 lab=outn}
C {ipin.sym} 280 -300 0 0 {name=p3 lab=t1}
C {ipin.sym} 400 -300 0 0 {name=p4 lab=t2}
C {ipin.sym} 520 -300 0 0 {name=p5 lab=t3}
C {iopin.sym} 640 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} 760 -300 0 0 {name=p7 lab=vss}
