v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {load diode: lvt, L 0.5 for flicker} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {load bias: matches diode} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {load diode: lvt, L 0.5 for flicker} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {load bias: matches diode} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M5 L=0.3 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=outn}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {pair: full switching at 0.8 V swing} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M6 L=0.3 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 320 290 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 320 260 0 1 {name=l24 lab=vss}
T {pair: full switching at 0.8 V swing} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M7 L=0.3 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l28 lab=vss}
T {tail: saturated at window low end} 540 320 0 0 0.2 0.2 {}
C {capa.sym} 900 260 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 230 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 900 290 0 0 {name=l30 lab=vss}
T {wire: estimate} 840 320 0 0 0.2 0.2 {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} 160 -300 0 0 {name=p2 lab=inn}
C {opin.sym} 280 -300 0 0 {name=p3 lab=outp}
C {opin.sym} 400 -300 0 0 {name=p4 lab=outn}
C {ipin.sym} 520 -300 0 0 {name=p5 lab=vbp}
C {ipin.sym} 640 -300 0 0 {name=p6 lab=vbn}
C {iopin.sym} 760 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} 880 -300 0 0 {name=p8 lab=vss}
