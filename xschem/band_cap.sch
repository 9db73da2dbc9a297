v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bottom0p}
T {weight 1: band step} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=bottom0p}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=b0}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=vss}
T {switch: Ron well below 1/wC} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.4 L=2.4 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=bottom1p}
T {weight 2: two units} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=bottom1p}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {switch: two units} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C3 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=bottom0n}
T {weight 1: band step} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=bottom0n}
C {lab_pin.sym} 280 260 0 0 {name=l16 lab=b0}
C {lab_pin.sym} 320 290 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l18 lab=vss}
T {switch: Ron well below 1/wC} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=C4 model=cap_mim_m3_1 W=2.4 L=2.4 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 600 290 0 0 {name=l20 lab=bottom1n}
T {weight 2: two units} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M4 L=0.15 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l21 lab=bottom1n}
C {lab_pin.sym} 880 260 0 0 {name=l22 lab=b1}
C {lab_pin.sym} 920 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l24 lab=vss}
T {switch: two units} 840 320 0 0 0.2 0.2 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} 160 -300 0 0 {name=p2 lab=outn}
C {ipin.sym} 280 -300 0 0 {name=p3 lab=b0}
C {ipin.sym} 400 -300 0 0 {name=p4 lab=b1}
C {iopin.sym} 520 -300 0 0 {name=p5 lab=vss}
