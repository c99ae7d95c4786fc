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
T {six inverters, slow on a rising input and fast on a falling one; the slow devices are 0.9 um long, so the delay follows mobility and the pulse spreads 1.36 times from ff to ss, against 1.77 with the kit's delay cells} -560 -640 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MN1 L=0.9 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {slow pull-down} 60 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l10 lab=n1}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l12 lab=vssa}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l13 lab=vssa}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=MP1 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {fast pull-up} 60 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l14 lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l16 lab=n1}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l17 lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MN2 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast pull-down} 60 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l18 lab=n2}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l19 lab=n1}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l20 lab=vssa}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l21 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP2 L=0.9 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {slow pull-up, standard threshold for a mobility-limited current} 60 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l22 lab=vdda}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l23 lab=n1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l24 lab=n2}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l25 lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN3 L=0.9 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {slow pull-down} 60 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 50 0 1 {name=l26 lab=n3}
C {devices/lab_pin.sym} -20 80 0 0 {name=l27 lab=n2}
C {devices/lab_pin.sym} 20 110 0 1 {name=l28 lab=vssa}
C {devices/lab_pin.sym} 20 80 0 1 {name=l29 lab=vssa}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=MP3 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {fast pull-up} 60 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 210 0 1 {name=l30 lab=vdda}
C {devices/lab_pin.sym} -20 240 0 0 {name=l31 lab=n2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l32 lab=n3}
C {devices/lab_pin.sym} 20 240 0 1 {name=l33 lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN4 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast pull-down} 60 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l34 lab=n4}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=n3}
C {devices/lab_pin.sym} 20 430 0 1 {name=l36 lab=vssa}
C {devices/lab_pin.sym} 20 400 0 1 {name=l37 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MP4 L=0.9 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {slow pull-up} 60 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 530 0 1 {name=l38 lab=vdda}
C {devices/lab_pin.sym} -20 560 0 0 {name=l39 lab=n3}
C {devices/lab_pin.sym} 20 590 0 1 {name=l40 lab=n4}
C {devices/lab_pin.sym} 20 560 0 1 {name=l41 lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN5 L=0.9 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {slow pull-down} 60 710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 690 0 1 {name=l42 lab=n5}
C {devices/lab_pin.sym} -20 720 0 0 {name=l43 lab=n4}
C {devices/lab_pin.sym} 20 750 0 1 {name=l44 lab=vssa}
C {devices/lab_pin.sym} 20 720 0 1 {name=l45 lab=vssa}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 880 0 0 {name=MP5 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {fast pull-up} 60 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 850 0 1 {name=l46 lab=vdda}
C {devices/lab_pin.sym} -20 880 0 0 {name=l47 lab=n4}
C {devices/lab_pin.sym} 20 910 0 1 {name=l48 lab=n5}
C {devices/lab_pin.sym} 20 880 0 1 {name=l49 lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MN6 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {fast pull-down} 60 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l50 lab=y}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l51 lab=n5}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l52 lab=vssa}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l53 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP6 L=0.9 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {slow pull-up} 60 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l54 lab=vdda}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l55 lab=n5}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l56 lab=y}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l57 lab=vdda}
