v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pair: gain at high input common mode} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=amp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {pair: gain at high input common mode} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {mirror: fast pole} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=amp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {mirror: fast pole} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {tail: on from vdd, full swing at ss cold} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=shape}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=amp}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vss}
T {shaper: light load on amp} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l25 lab=shape}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=amp}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 260 0 1 {name=l28 lab=vdd}
T {shaper: light load on amp} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=drive}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=shape}
C {lab_pin.sym} 620 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=vss}
T {predriver} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l33 lab=drive}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=shape}
C {lab_pin.sym} 920 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 920 260 0 1 {name=l36 lab=vdd}
T {predriver} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=clk_div}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=drive}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vss}
T {divider driver: one div23 clock} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l41 lab=clk_div}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=drive}
C {lab_pin.sym} 20 490 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=vdd}
T {divider driver: one div23 clock} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l45 lab=clk_out}
C {lab_pin.sym} 280 520 0 0 {name=l46 lab=drive}
C {lab_pin.sym} 320 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l48 lab=vss}
T {output driver: clock gate and wire} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l49 lab=clk_out}
C {lab_pin.sym} 580 520 0 0 {name=l50 lab=drive}
C {lab_pin.sym} 620 490 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 620 520 0 1 {name=l52 lab=vdd}
T {output driver: clock gate and wire} 540 580 0 0 0.2 0.2 {}
C {capa.sym} 900 520 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 490 0 0 {name=l53 lab=amp}
C {lab_pin.sym} 900 550 0 0 {name=l54 lab=vss}
T {wire: estimate} 840 580 0 0 0.2 0.2 {}
C {capa.sym} 1200 520 0 0 {name=C2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 490 0 0 {name=l55 lab=drive}
C {lab_pin.sym} 1200 550 0 0 {name=l56 lab=vss}
T {wire: estimate} 1140 580 0 0 0.2 0.2 {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} 160 -300 0 0 {name=p2 lab=inn}
C {opin.sym} 280 -300 0 0 {name=p3 lab=clk_div}
C {opin.sym} 400 -300 0 0 {name=p4 lab=clk_out}
C {iopin.sym} 520 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 640 -300 0 0 {name=p6 lab=vss}
