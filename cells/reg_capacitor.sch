v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/regulator_schematics.py} -400 -1400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vcmp}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=Cmim model=cap_mim_m3_1 W=30 L=30 MF=150 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l3 lab=vcmp}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l4 lab=vssa}
T {about 270 pF above the MOS capacitor, top plate on metal 4, metal 3 on ground} 60 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 -200 0 0 {name=Cmim2 model=cap_mim_m3_2 W=30 L=30 MF=150 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l5 lab=vssa}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l6 lab=vcmp}
T {about 270 pF over the same area; its bottom plate is the metal 4 that Cmim tops, so vcmp, with metal 5 on ground} 660 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Cmos
W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1200
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l8 lab=vcmp}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l9 lab=vssa}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l10 lab=vssa}
T {about 940 pF, with L of 5 um to keep the channel resistance low at 125 MHz} 360 -220 0 0 0.25 0.25 {}
