v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=vdda}
C {iopin.sym} -560 -530 0 0 {name=p2 lab=vssa}
C {ipin.sym} -560 -500 0 0 {name=p3 lab=a}
C {ipin.sym} -560 -470 0 0 {name=p4 lab=b}
C {opin.sym} -560 -440 0 0 {name=p5 lab=y}

C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MNA L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {the kit and2_4's nand stage, input a at the output} 60 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l10 lab=mid}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l12 lab=stack}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l13 lab=vssa}

C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNB L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {the kit and2_4's nand stage, input b at ground} 60 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l14 lab=stack}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l15 lab=b}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l16 lab=vssa}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l17 lab=vssa}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -240 0 0 {name=MPA L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {the kit and2_4's nand stage} 60 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l18 lab=vdda}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l20 lab=mid}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l21 lab=vdda}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -80 0 0 {name=MPB L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {the kit and2_4's nand stage} 60 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l22 lab=vdda}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l24 lab=mid}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l25 lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {4 fingers, the kit and2_4's output} 60 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 50 0 1 {name=l26 lab=y}
C {devices/lab_pin.sym} -20 80 0 0 {name=l27 lab=mid}
C {devices/lab_pin.sym} 20 110 0 1 {name=l28 lab=vssa}
C {devices/lab_pin.sym} 20 80 0 1 {name=l29 lab=vssa}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=MP L=0.15 W=4.0 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {4 fingers, the kit and2_4's output} 60 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 210 0 1 {name=l30 lab=vdda}
C {devices/lab_pin.sym} -20 240 0 0 {name=l31 lab=mid}
C {devices/lab_pin.sym} 20 270 0 1 {name=l32 lab=y}
C {devices/lab_pin.sym} 20 240 0 1 {name=l33 lab=vdda}
