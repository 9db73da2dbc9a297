v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=atail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {amp input: 16/1 for flicker} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=amir}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vrep}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=atail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {amp input: 16/1 for flicker} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=atail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {amp tail: tracks load current, 4 uA at ss cold} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=amir}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=amir}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {amp mirror: low Vgs keeps pair saturated} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=amir}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {amp mirror: low Vgs keeps pair saturated} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=vrep}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=vrep}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vdd}
T {replica load: as delay_cell} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l25 lab=vrep}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 260 0 1 {name=l28 lab=vdd}
T {replica load: as delay_cell} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M8 L=0.3 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=vrep}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 620 290 0 1 {name=l31 lab=rtail}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=vss}
T {replica input: as delay_cell} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M9 L=0.3 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=rtail}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 920 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l36 lab=vss}
T {replica tail: as delay_cell} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 260 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vdd}
T {output load: half of replica} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M11 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=vbp}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=otail}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=vss}
T {output input: half of replica} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M12 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l45 lab=otail}
C {lab_pin.sym} 280 520 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 320 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l48 lab=vss}
T {output tail: half a tail current} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M13 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l49 lab=sense}
C {lab_pin.sym} 580 520 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 620 490 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 620 520 0 1 {name=l52 lab=vdd}
T {start-up pull-up: weak, long} 540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 520 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l53 lab=sense}
C {lab_pin.sym} 880 520 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 920 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l56 lab=vss}
T {start-up sense: lvt, on at ss cold} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 520 0 0 {name=l58 lab=sense}
C {lab_pin.sym} 1220 550 0 1 {name=l59 lab=vbn}
C {lab_pin.sym} 1220 520 0 1 {name=l60 lab=vss}
T {start-up kick: weak} 1140 580 0 0 0.2 0.2 {}
C {capa.sym} 0 780 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 750 0 0 {name=l61 lab=vrep}
C {lab_pin.sym} 0 810 0 0 {name=l62 lab=vss}
T {wire: estimate} -60 840 0 0 0.2 0.2 {}
C {capa.sym} 300 780 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 750 0 0 {name=l63 lab=atail}
C {lab_pin.sym} 300 810 0 0 {name=l64 lab=vss}
T {wire: estimate} 240 840 0 0 0.2 0.2 {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=vctrl}
C {opin.sym} 160 -300 0 0 {name=p2 lab=vbp}
C {opin.sym} 280 -300 0 0 {name=p3 lab=vbn}
C {iopin.sym} 400 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} 520 -300 0 0 {name=p5 lab=vss}
