v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 -20 0 0 {name=p0 lab=a_n}
C {ipin.sym} -160 140 0 0 {name=p1 lab=b_n}
C {opin.sym} 240 -40 0 0 {name=p2 lab=set_n}
C {iopin.sym} -160 -200 0 1 {name=p3 lab=vdd}
C {iopin.sym} -160 240 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.2154 nrs=0.2154 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -100 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.2154 nrs=0.2154 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.65: static, changes only with the word} 190 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=b_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static, changes only with the word} 70 90 0 0 0.2 0.2 {}
N -160 -20 -60 -20 {lab=a_n}
N -60 -100 -60 -20 {lab=a_n}
N -60 -20 -60 40 {lab=a_n}
N -60 -100 -20 -100 {lab=a_n}
N -60 40 -20 40 {lab=a_n}
N -160 140 -20 140 {lab=b_n}
N 80 -100 100 -100 {lab=b_n}
N 20 -70 20 -40 {lab=set_n}
N 20 -40 20 10 {lab=set_n}
N 140 -70 140 -40 {lab=set_n}
N 20 -40 140 -40 {lab=set_n}
N 140 -40 240 -40 {lab=set_n}
N 20 70 20 110 {lab=net1}
N -160 -200 20 -200 {lab=vdd}
N 20 -200 50 -200 {lab=vdd}
N 50 -200 140 -200 {lab=vdd}
N 140 -200 170 -200 {lab=vdd}
N 20 -200 20 -130 {lab=vdd}
N 140 -200 140 -130 {lab=vdd}
N 20 -100 50 -100 {lab=vdd}
N 50 -100 50 -200 {lab=vdd}
N 140 -100 170 -100 {lab=vdd}
N 170 -100 170 -200 {lab=vdd}
N -160 240 20 240 {lab=vss}
N 20 240 50 240 {lab=vss}
N 20 170 20 240 {lab=vss}
N 20 40 50 40 {lab=vss}
N 50 40 50 140 {lab=vss}
N 20 140 50 140 {lab=vss}
N 50 140 50 240 {lab=vss}
