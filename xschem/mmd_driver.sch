v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p0 lab=in}
C {opin.sym} 120 0 0 0 {name=p1 lab=out}
C {iopin.sym} -120 -140 0 1 {name=p2 lab=vdd}
C {iopin.sym} -120 140 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.04667 nrs=0.04667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3: detector input, five retiming gates, admit latch} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.09333 nrs=0.09333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.5: half the p for even edges} 60 90 0 0 0.2 0.2 {}
N -120 0 -40 0 {lab=in}
N -40 -60 -40 0 {lab=in}
N -40 0 -40 60 {lab=in}
N -40 -60 -20 -60 {lab=in}
N -40 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=out}
N 20 0 20 30 {lab=out}
N 20 0 120 0 {lab=out}
N -120 -140 20 -140 {lab=vdd}
N 20 -140 50 -140 {lab=vdd}
N 20 -140 20 -90 {lab=vdd}
N 20 -60 50 -60 {lab=vdd}
N 50 -60 50 -140 {lab=vdd}
N -120 140 20 140 {lab=vss}
N 20 140 50 140 {lab=vss}
N 20 140 20 90 {lab=vss}
N 20 60 50 60 {lab=vss}
N 50 60 50 140 {lab=vss}
