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

C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {the kit clkbuf_4's first stage, narrow for equal edges} 60 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l10 lab=mid}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l12 lab=vssa}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l13 lab=vssa}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=MP1 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {the kit clkbuf_4's first stage} 60 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l14 lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l16 lab=mid}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l17 lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MN2 L=0.15 W=1.68 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {4 fingers, the kit clkbuf_4's output} 60 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l18 lab=y}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l19 lab=mid}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l20 lab=vssa}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l21 lab=vssa}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -80 0 0 {name=MP2 L=0.15 W=4.0 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
T {4 fingers, the kit clkbuf_4's output} 60 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l22 lab=vdda}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l23 lab=mid}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l24 lab=y}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l25 lab=vdda}
