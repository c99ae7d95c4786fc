v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/regulator_schematics.py} -400 -1400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=en_n}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=hold_n}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=vcmp}
T {bias} -200 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -600 0 0 {name=Mbias_switch
W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -80 -570 0 1 {name=l9 lab=bias_top}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l10 lab=en_n}
C {devices/lab_pin.sym} -80 -630 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} -80 -600 0 1 {name=l12 lab=vdda}
T {opens the bias path when disabled} -40 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -100 -450 0 0 {name=Rbias
W=0.35
L=26
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -100 -480 0 1 {name=l13 lab=bias_top}
C {devices/lab_pin.sym} -100 -420 0 1 {name=l14 lab=bias}
C {devices/lab_pin.sym} -120 -450 0 0 {name=l15 lab=vssa}
T {about 33 uA at 1.8 V} -40 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -300 0 0 {name=Mbias_diode
W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l16 lab=bias}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l17 lab=bias}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l18 lab=vssa}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l19 lab=vssa}
T {long channel for a steady mirror ratio} -40 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=Mbias_off
W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l20 lab=bias}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l21 lab=en_n}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l22 lab=vssa}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l23 lab=vssa}
T {holds the tail off when disabled} -40 -170 0 0 0.25 0.25 {}
T {amplifier} 500 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=Mtail
W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l24 lab=tail}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l25 lab=bias}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l26 lab=vssa}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l27 lab=vssa}
T {ten times the bias for a fast pass-gate pole} 660 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=Mfeedback
W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l28 lab=mirror}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l29 lab=fb}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l30 lab=tail}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l31 lab=vssa}
T {about 1 mS, for low gain at high current} 560 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=Mreference
W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l32 lab=gate}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l33 lab=hold}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l35 lab=vssa}
T {matches Mfeedback} 960 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=Mmirror_diode
W=24 L=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l36 lab=mirror}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l37 lab=mirror}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l38 lab=vdda}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l39 lab=vdda}
T {wide, so the pass gate can rise near vdda} 560 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=Mmirror
W=24 L=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l40 lab=gate}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l41 lab=mirror}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l43 lab=vdda}
T {matches Mmirror_diode} 960 -520 0 0 0.25 0.25 {}
T {pass device and power gate} 1300 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -500 0 0 {name=Mpass
W=256 L=0.5 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l44 lab=vcmp}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l45 lab=gate}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l46 lab=vdda}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l47 lab=vdda}
T {wide for start-up and dropout at ss 1.71 V code 31, L above minimum to cut hot leakage} 1460 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -650 0 0 {name=Mgate_up
W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -620 0 1 {name=l48 lab=gate}
C {devices/lab_pin.sym} 1380 -650 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 1420 -680 0 1 {name=l50 lab=vdda}
C {devices/lab_pin.sym} 1420 -650 0 1 {name=l51 lab=vdda}
T {turns the pass device off when disabled} 1460 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=Mrail_down
W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l52 lab=vcmp}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l53 lab=en_n}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l55 lab=vssa}
T {empties the output capacitor in about 200 ns} 1460 -320 0 0 0.25 0.25 {}
T {reference hold} 1900 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -500 0 0 {name=Mhold
W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l56 lab=hold}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l57 lab=hold_n}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l58 lab=vref}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l59 lab=vdda}
T {settles the hold capacitor within a few 1.2 ns hold pulses, so start-up at ss stays inside 300 ns} 2060 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=Chold model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l60 lab=hold}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l61 lab=vssa}
T {about 3.6 pF} 2060 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=Mhold_clear
W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l62 lab=hold}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l63 lab=en_n}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l64 lab=vssa}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l65 lab=vssa}
T {empties the hold capacitor, so every start ramps the reference} 2060 -170 0 0 0.25 0.25 {}
