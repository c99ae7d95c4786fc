v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=vdda}
C {iopin.sym} -560 -530 0 0 {name=p2 lab=vssa}
C {ipin.sym} -560 -500 0 0 {name=p3 lab=a}
C {opin.sym} -560 -470 0 0 {name=p4 lab=y}

C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MN L=0.15 W=10.4 nf=16 ad=1.508 as=1.6965 pd=15.04 ps=16.92
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {16 fingers, the pull-down of a kit inv_16} 60 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l10 lab=y}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l12 lab=vssa}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l13 lab=vssa}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=MP L=0.15 W=16.0 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {16 fingers, the pull-up of a kit inv_16} 60 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l14 lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l16 lab=y}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l17 lab=vdda}
