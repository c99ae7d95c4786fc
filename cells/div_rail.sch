v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail group, 10 units, driven on its bottom plate} -560 -560 0 0 0.4 0.4 {}
C {iopin.sym} -560 -480 0 0 {name=p1 lab=vdda}
C {iopin.sym} -560 -450 0 0 {name=p2 lab=vssa}
C {iopin.sym} -560 -420 0 0 {name=p3 lab=vrail}
C {iopin.sym} -560 -390 0 0 {name=p4 lab=vref}
C {iopin.sym} -560 -360 0 0 {name=p5 lab=x}
C {ipin.sym} -560 -330 0 0 {name=p6 lab=sr}
C {ipin.sym} -560 -300 0 0 {name=p7 lab=rf}
C {ipin.sym} -560 -270 0 0 {name=p8 lab=pb}

T {rail switch driver, on vrail so that the off level follows the rail} -400 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -480 0 0 {name=MDRP L=0.5 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -510 0 1 {name=l1 lab=vrail}
C {lab_pin.sym} -320 -480 0 0 {name=l2 lab=sr}
C {lab_pin.sym} -280 -450 0 1 {name=l3 lab=grail}
C {lab_pin.sym} -280 -480 0 1 {name=l4 lab=vrail}
T {5 V device, since it holds vrail across it in both states; opens the rail switch ahead of the x reset and the plate grounds} -260 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -380 0 0 {name=MDRN L=0.5 W=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -410 0 1 {name=l5 lab=grail}
C {lab_pin.sym} -320 -380 0 0 {name=l6 lab=sr}
C {lab_pin.sym} -280 -350 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} -280 -380 0 1 {name=l8 lab=vssa}
T {5 V device, 26 ohm at ss} -260 -400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -40 -480 0 0 {name=MRAIL L=0.5 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -510 0 1 {name=l9 lab=vrail}
C {lab_pin.sym} -60 -480 0 0 {name=l10 lab=grail}
C {lab_pin.sym} -20 -450 0 1 {name=l11 lab=bt}
C {lab_pin.sym} -20 -480 0 1 {name=l12 lab=vrail}
T {rail switch in two halves of 400 um, 5 V devices because the plate is grounded while the rail is up; 6 mA at ss, 0 C and a 1.40 V rail so that the plate slews in time, 38 ohm once settled} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -480 0 0 {name=MRAILB L=0.5 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -510 0 1 {name=l61 lab=vrail}
C {lab_pin.sym} 100 -480 0 0 {name=l62 lab=grail}
C {lab_pin.sym} 140 -450 0 1 {name=l63 lab=bt}
C {lab_pin.sym} 140 -480 0 1 {name=l64 lab=vrail}

T {reference feed, lvt PMOS on vdda levels behind a native thick-oxide cascode} -400 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -140 0 0 {name=MINP L=0.15 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -170 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} -320 -140 0 0 {name=l14 lab=rf}
C {lab_pin.sym} -280 -110 0 1 {name=l15 lab=gref}
C {lab_pin.sym} -280 -140 0 1 {name=l16 lab=vdda}
T {turns the reference switch off as the reset pulse starts} -260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -40 0 0 {name=MINN L=0.15 W=24 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -70 0 1 {name=l17 lab=gref}
C {lab_pin.sym} -320 -40 0 0 {name=l18 lab=rf}
C {lab_pin.sym} -280 -10 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} -280 -40 0 1 {name=l20 lab=vssa}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -140 0 0 {name=MREF L=0.35 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -170 0 1 {name=l21 lab=vref}
C {lab_pin.sym} -60 -140 0 0 {name=l22 lab=gref}
C {lab_pin.sym} -20 -110 0 1 {name=l23 lab=feed}
C {lab_pin.sym} -20 -140 0 1 {name=l24 lab=vdda}
T {reference switch, lvt for overdrive at 1.2 V, 27 ohm at ss; every terminal stays between ground and vdda} 0 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -40 -20 0 0 {name=MNAT L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -20 -50 0 1 {name=l25 lab=bt}
C {lab_pin.sym} -60 -20 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} -20 10 0 1 {name=l27 lab=feed}
C {lab_pin.sym} -20 -20 0 1 {name=l28 lab=vssa}
T {native cascode, gate on vdda, 17 ohm at ss in calibration; while the plate is at the rail it holds the feed below vdda, so the reference switch never sees the rail} 0 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -300 0 0 {name=C10 W=22.21 L=22.21 MF=10 model=cap_mim_m3_1 spiceprefix=X}
T {10 units of 1.0 pF} 280 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -330 0 1 {name=l33 lab=x}
C {lab_pin.sym} 260 -270 0 1 {name=l34 lab=bt}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -440 0 0 {name=MCAS L=0.15 W=480 nf=48 ad=69.6 as=72.5 pd=494 ps=514.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ground cascode, gate on vdda, holds the switch below to 1.3 V at a 1.96 V rail; twice the switch width because it saturates while the plate is high; isolated p-well tied to source} 540 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -470 0 1 {name=l35 lab=bt}
C {lab_pin.sym} 480 -440 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} 520 -410 0 1 {name=l37 lab=mid}
C {lab_pin.sym} 520 -440 0 1 {name=l38 lab=mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -340 0 0 {name=MBOT L=0.15 W=240 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ground switch, 6 ohm with the cascode, 0.1 ns into the plate while the x reset holds x within 0.3 V} 540 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -370 0 1 {name=l39 lab=mid}
C {lab_pin.sym} 480 -340 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 520 -310 0 1 {name=l41 lab=vssa}
C {lab_pin.sym} 520 -340 0 1 {name=l42 lab=vssa}

T {wire estimates} 240 -100 0 0 0.25 0.25 {}
C {capa.sym} 260 -40 0 0 {name=CWT m=1 value=30f}
C {lab_pin.sym} 260 -70 0 1 {name=l47 lab=x}
C {lab_pin.sym} 260 -10 0 1 {name=l48 lab=vssa}
C {capa.sym} 380 -40 0 0 {name=CWB m=1 value=100f}
T {metal3 plate to substrate} 400 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -70 0 1 {name=l49 lab=bt}
C {lab_pin.sym} 380 -10 0 1 {name=l50 lab=vssa}
C {capa.sym} 560 -40 0 0 {name=CWR m=1 value=40f}
T {rail and reference feeds} 580 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -70 0 1 {name=l51 lab=vrail}
C {lab_pin.sym} 560 -10 0 1 {name=l52 lab=vssa}
