v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -220 1120 -220 {}
C {lab_pin.sym} -60 -220 0 0 {name=l1 lab=vdd}
N -60 220 1120 220 {}
C {lab_pin.sym} -60 220 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -140 0 0 {name=M3 L=1 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 140 -220 140 -170 {}
C {lab_pin.sym} 100 -140 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 140 -140 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -40 0 0 {name=M1 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -40 0 1 {name=M2 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -40 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 80 -40 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -40 0 0 {name=l7 lab=vdd}
N 140 -110 140 -90 {}
N 0 -90 80 -90 {}
N 80 -90 140 -90 {}
N 140 -90 220 -90 {}
C {lab_pin.sym} 0 -90 0 0 {name=l8 lab=atail}
N 80 -90 80 -70 {}
N 220 -90 220 -70 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 1 {name=M5 L=2 W=58 nf=8 mult=1 ad=8.41 as=10.5125 pd=60.32 ps=75.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 L=2 W=58 nf=8 mult=1 ad=8.41 as=10.5125 pd=60.32 ps=75.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l10 lab=vss}
N 80 -10 80 40 {}
N 80 40 80 70 {}
C {lab_pin.sym} 80 40 0 0 {name=l11 lab=vbn}
N 220 -10 220 40 {}
N 220 40 220 70 {}
N 120 100 150 100 {}
N 150 100 180 100 {}
N 150 100 150 40 {}
N 150 40 220 40 {}
C {lab_pin.sym} 150 40 0 1 {name=l12 lab=amir}
N 80 130 80 220 {}
N 220 130 220 220 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -140 0 0 {name=M7 L=0.4 W=6.6 nf=2 mult=1 ad=0.957 as=1.914 pd=7.18 ps=14.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -140 0 1 {name=M6 L=0.4 W=6.6 nf=2 mult=1 ad=0.957 as=1.914 pd=7.18 ps=14.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 440 -220 440 -170 {}
N 540 -220 540 -170 {}
C {lab_pin.sym} 400 -140 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} 440 -140 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 540 -140 0 0 {name=l15 lab=vdd}
N 260 -40 330 -40 {}
N 330 -40 330 -100 {}
C {lab_pin.sym} 330 -100 0 0 {name=l16 lab=vrep}
N 330 -100 440 -100 {}
N 440 -100 490 -100 {}
N 490 -100 540 -100 {}
N 540 -100 580 -100 {}
N 440 -110 440 -100 {}
N 540 -110 540 -100 {}
N 580 -140 580 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 470 0 0 0 {name=M8 L=0.35 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 490 -100 490 -30 {}
C {lab_pin.sym} 450 0 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 490 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 470 120 0 0 {name=M9 L=2 W=320 nf=40 mult=1 ad=46.4 as=48.72 pd=331.6 ps=348.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 490 30 490 60 {}
N 490 60 490 90 {}
C {lab_pin.sym} 490 60 0 1 {name=l19 lab=rtail}
C {lab_pin.sym} 450 120 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 490 120 0 1 {name=l21 lab=vss}
N 490 150 490 220 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -140 0 1 {name=M10 L=0.4 W=3.3 nf=1 mult=3 ad=0.957 as=0.957 pd=7.18 ps=7.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 700 -220 700 -170 {}
C {lab_pin.sym} 700 -140 0 0 {name=l22 lab=vdd}
N 740 -140 740 -90 {}
N 740 -90 700 -90 {}
N 700 -110 700 -90 {}
N 740 -90 800 -90 {}
C {lab_pin.sym} 800 -90 0 1 {name=l23 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M11 L=0.35 W=2 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 -90 700 -30 {}
C {lab_pin.sym} 660 0 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 120 0 0 {name=M12 L=2 W=80 nf=10 mult=3 ad=11.6 as=13.92 pd=82.9 ps=99.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 30 700 60 {}
N 700 60 700 90 {}
C {lab_pin.sym} 700 60 0 1 {name=l26 lab=otail}
C {lab_pin.sym} 660 120 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 700 120 0 1 {name=l28 lab=vss}
N 700 150 700 220 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -140 0 0 {name=M13 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 940 -220 940 -170 {}
C {lab_pin.sym} 900 -140 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 940 -140 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 120 0 0 {name=M14 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 940 -110 940 0 {}
N 940 0 940 90 {}
C {lab_pin.sym} 940 0 0 1 {name=l31 lab=sense}
C {lab_pin.sym} 900 120 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 940 120 0 1 {name=l33 lab=vss}
N 940 150 940 220 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1080 -220 1080 -30 {}
C {lab_pin.sym} 1080 0 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1080 30 0 1 {name=l35 lab=vbn}
N 940 0 1040 0 {}
T {M3: 11 uA at ss cold, keeps vbp lag under 6 deg at 1.5 MHz} -40 -280 0 0 0.2 0.2 {}
T {M1, M2: 16/1 inputs for flicker} -40 20 0 0 0.2 0.2 {}
T {M4, M5: L 2 for flicker} 60 170 0 0 0.2 0.2 {}
T {M6 to M9: fingers of two stages, halving the replica white noise on vbn} 380 -60 0 0 0.2 0.2 {}
T {M9: two ring tails, 320/2, fingers as drawn} 510 160 0 0 0.2 0.2 {}
T {M8, M11: L 0.35 as the ring's switching pair} 510 185 0 0 0.2 0.2 {}
T {M10 to M12: three half stages, a third of the vbp noise, Rb a third} 640 -280 0 0 0.2 0.2 {}
T {M13: weak, long} 960 -180 0 0 0.2 0.2 {}
T {M14: lvt sense at the tails' length} 960 160 0 0 0.2 0.2 {}
T {M15: weak kick into vbn} 1080 -40 0 0 0.2 0.2 {}
C {ipin.sym} 40 -400 0 0 {name=p1 lab=vctrl}
C {opin.sym} 160 -400 0 0 {name=p2 lab=vbp}
C {opin.sym} 280 -400 0 0 {name=p3 lab=vbn}
C {iopin.sym} 400 -400 0 0 {name=p4 lab=vdd}
C {iopin.sym} 520 -400 0 0 {name=p5 lab=vss}
