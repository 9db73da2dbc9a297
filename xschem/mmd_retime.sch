v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -140 0 0 {name=p0 lab=open}
C {ipin.sym} -200 140 0 0 {name=p1 lab=open_n}
C {ipin.sym} -200 0 0 0 {name=p2 lab=d}
C {opin.sym} 60 180 0 0 {name=p3 lab=held}
C {opin.sym} 320 0 0 0 {name=p4 lab=q_n}
C {iopin.sym} -200 -240 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 240 0 1 {name=p6 lab=vss}
T {PASS GATE} -80 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 1 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: charges one gate} 30 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 3 0 {name=l1 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 3 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: charges one gate} 30 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 30 1 0 {name=l2 lab=vdd}
T {INVERTER} 160 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.2154 nrs=0.2154 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.65: rise near the fall} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: one cell's program input} 260 100 0 0 0.2 0.2 {}
N -200 -140 0 -140 {lab=open}
N 0 -140 0 -100 {lab=open}
N -200 140 0 140 {lab=open_n}
N 0 140 0 100 {lab=open_n}
N -200 0 -60 0 {lab=d}
N -60 -60 -60 0 {lab=d}
N -60 0 -60 60 {lab=d}
N -60 -60 -30 -60 {lab=d}
N -60 60 -30 60 {lab=d}
N 30 -60 60 -60 {lab=held}
N 30 60 60 60 {lab=held}
N 60 -60 60 0 {lab=held}
N 60 0 60 60 {lab=held}
N 60 60 60 180 {lab=held}
N 60 0 160 0 {lab=held}
N 160 -60 160 0 {lab=held}
N 160 0 160 60 {lab=held}
N 160 -60 180 -60 {lab=held}
N 160 60 180 60 {lab=held}
N 220 -30 220 0 {lab=q_n}
N 220 0 220 30 {lab=q_n}
N 220 0 320 0 {lab=q_n}
N -200 -240 220 -240 {lab=vdd}
N 220 -240 250 -240 {lab=vdd}
N 220 -240 220 -90 {lab=vdd}
N 220 -60 250 -60 {lab=vdd}
N 250 -60 250 -240 {lab=vdd}
N -200 240 220 240 {lab=vss}
N 220 240 250 240 {lab=vss}
N 220 240 220 90 {lab=vss}
N 220 60 250 60 {lab=vss}
N 250 60 250 240 {lab=vss}
N 0 -60 0 -30 {lab=vss}
N 0 60 0 30 {lab=vdd}
T {held is dynamic: it floats while open is low, for up to 30 input periods of the divider.} -200 300 0 0 0.2 0.2 {}
