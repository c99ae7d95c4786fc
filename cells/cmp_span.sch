v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage} -60 -290 0 0 0.3 0.3 {}
T {second stage} 260 -330 0 0 0.3 0.3 {}
T {width ratio sets the threshold,
gate area the 1.5 mV sigma,
length the 70 to 100 uA trip current} -240 -30 0 0 0.2 0.2 {}
T {The switches across the diode-connected devices give full output levels.
The diodes alone leave the output at 0.3 to 0.4 V either way at the capture edge.} 260 300 0 0 0.2 0.2 {}
T {small clamp on the stack node} 140 -290 0 0 0.2 0.2 {}
T {as wide as the input device,
restores the full high level} 500 -260 0 0 0.2 0.2 {}
T {wide for the rising edge
into the flip-flop} 350 -110 0 0 0.2 0.2 {}
T {minimum size keeps the pull-down weak,
so the trip sits near 0.8 V and the
first stage swings less} 350 40 0 0 0.2 0.2 {}
T {small clamp on the stack node} 140 250 0 0 0.2 0.2 {}
T {restores the full low level} 500 250 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=vcmp}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=vssa}
C {ipin.sym} -280 -160 0 0 {name=p3 lab=x}
C {opin.sym} -300 -120 0 0 {name=p4 lab=out}
C {ipin.sym} -280 -80 0 0 {name=p5 lab=span0}
C {ipin.sym} -280 -40 0 0 {name=p6 lab=span1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1
W=width_p
L=length_p
nf=fingers_p
ad="'int((fingers_p+1)/2)*width_p/fingers_p*0.29'"
as="'int((fingers_p+2)/2)*width_p/fingers_p*0.29'"
pd="'2*int((fingers_p+1)/2)*(width_p/fingers_p+0.29)'"
ps="'2*int((fingers_p+2)/2)*(width_p/fingers_p+0.29)'"
nrd="'0.29/width_p'" nrs="'0.29/width_p'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=x}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vcmp}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=vcmp}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=stage1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M2
W=width_n
L=length_n
nf=fingers_n
ad="'int((fingers_n+1)/2)*width_n/fingers_n*0.29'"
as="'int((fingers_n+2)/2)*width_n/fingers_n*0.29'"
pd="'2*int((fingers_n+1)/2)*(width_n/fingers_n+0.29)'"
ps="'2*int((fingers_n+2)/2)*(width_n/fingers_n+0.29)'"
nrd="'0.29/width_n'" nrs="'0.29/width_n'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=x}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=stage1}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M3
W=0.55
L=0.35
nf=1
ad=0.1595
as=0.1595
pd=1.68
ps=1.68
nrd=0.527 nrs=0.527
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=upper}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=vcmp}
C {lab_pin.sym} 320 -200 0 1 {name=l11 lab=vcmp}
C {lab_pin.sym} 320 -170 0 1 {name=l12 lab=upper}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -200 0 0 {name=M4
W=3
L=0.35
nf=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0.097 nrs=0.097
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 -200 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 480 -230 0 1 {name=l14 lab=vcmp}
C {lab_pin.sym} 480 -200 0 1 {name=l15 lab=vcmp}
C {lab_pin.sym} 480 -170 0 1 {name=l16 lab=upper}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=M5
W=3
L=0.35
nf=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0.097 nrs=0.097
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 -60 0 0 {name=l17 lab=stage1}
C {lab_pin.sym} 320 -90 0 1 {name=l18 lab=upper}
C {lab_pin.sym} 320 -60 0 1 {name=l19 lab=vcmp}
C {lab_pin.sym} 320 -30 0 1 {name=l20 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=M6
W=0.42
L=0.15
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 60 0 0 {name=l21 lab=stage1}
C {lab_pin.sym} 320 30 0 1 {name=l22 lab=out}
C {lab_pin.sym} 320 60 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 320 90 0 1 {name=l24 lab=lower}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M7
W=0.42
L=0.3
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 200 0 0 {name=l25 lab=lower}
C {lab_pin.sym} 320 170 0 1 {name=l26 lab=lower}
C {lab_pin.sym} 320 200 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 320 230 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=M8
W=0.42
L=0.3
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 200 0 0 {name=l29 lab=stage1}
C {lab_pin.sym} 480 170 0 1 {name=l30 lab=lower}
C {lab_pin.sym} 480 200 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 480 230 0 1 {name=l32 lab=vssa}
T {span fingers, gates on x in every state.
Finger 1 conducts when either input is high, finger 2 with span1,
finger 3 when both are high, so each step of the two-bit code adds one.} 480 380 0 0 0.2 0.2 {}
T {switches in the sources, four times the finger
(eight for each of a series pair), so their resistance
takes only a few per cent off a finger's weight.
NMOS fingers only: an off PMOS finger couples the step
of x into stage1 and slowed the decision by up to 2 ns.} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 420 0 0 {name=M9
W=width_1
L=length_f
nf=fingers_1
ad="'int((fingers_1+1)/2)*(width_1)/(fingers_1)*0.29'"
as="'int((fingers_1+2)/2)*(width_1)/(fingers_1)*0.29'"
pd="'2*int((fingers_1+1)/2)*((width_1)/(fingers_1)+0.29)'"
ps="'2*int((fingers_1+2)/2)*((width_1)/(fingers_1)+0.29)'"
nrd="'0.29/(width_1)'" nrs="'0.29/(width_1)'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 420 0 0 {name=l33 lab=x}
C {lab_pin.sym} 20 390 0 1 {name=l34 lab=stage1}
C {lab_pin.sym} 20 420 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 20 450 0 1 {name=l36 lab=source1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 420 0 0 {name=M10
W="'4*width_1'"
L=0.15
nf="'2*fingers_1'"
ad="'int((2*fingers_1+1)/2)*(4*width_1)/(2*fingers_1)*0.29'"
as="'int((2*fingers_1+2)/2)*(4*width_1)/(2*fingers_1)*0.29'"
pd="'2*int((2*fingers_1+1)/2)*((4*width_1)/(2*fingers_1)+0.29)'"
ps="'2*int((2*fingers_1+2)/2)*((4*width_1)/(2*fingers_1)+0.29)'"
nrd="'0.29/(4*width_1)'" nrs="'0.29/(4*width_1)'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 140 420 0 0 {name=l37 lab=span0}
C {lab_pin.sym} 180 390 0 1 {name=l38 lab=source1}
C {lab_pin.sym} 180 420 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 180 450 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 420 0 0 {name=M11
W="'4*width_1'"
L=0.15
nf="'2*fingers_1'"
ad="'int((2*fingers_1+1)/2)*(4*width_1)/(2*fingers_1)*0.29'"
as="'int((2*fingers_1+2)/2)*(4*width_1)/(2*fingers_1)*0.29'"
pd="'2*int((2*fingers_1+1)/2)*((4*width_1)/(2*fingers_1)+0.29)'"
ps="'2*int((2*fingers_1+2)/2)*((4*width_1)/(2*fingers_1)+0.29)'"
nrd="'0.29/(4*width_1)'" nrs="'0.29/(4*width_1)'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 300 420 0 0 {name=l41 lab=span1}
C {lab_pin.sym} 340 390 0 1 {name=l42 lab=source1}
C {lab_pin.sym} 340 420 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 340 450 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=M12
W=width_2
L=length_f
nf=fingers_2
ad="'int((fingers_2+1)/2)*(width_2)/(fingers_2)*0.29'"
as="'int((fingers_2+2)/2)*(width_2)/(fingers_2)*0.29'"
pd="'2*int((fingers_2+1)/2)*((width_2)/(fingers_2)+0.29)'"
ps="'2*int((fingers_2+2)/2)*((width_2)/(fingers_2)+0.29)'"
nrd="'0.29/(width_2)'" nrs="'0.29/(width_2)'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 560 0 0 {name=l45 lab=x}
C {lab_pin.sym} 20 530 0 1 {name=l46 lab=stage1}
C {lab_pin.sym} 20 560 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 20 590 0 1 {name=l48 lab=source2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 560 0 0 {name=M13
W="'4*width_2'"
L=0.15
nf="'2*fingers_2'"
ad="'int((2*fingers_2+1)/2)*(4*width_2)/(2*fingers_2)*0.29'"
as="'int((2*fingers_2+2)/2)*(4*width_2)/(2*fingers_2)*0.29'"
pd="'2*int((2*fingers_2+1)/2)*((4*width_2)/(2*fingers_2)+0.29)'"
ps="'2*int((2*fingers_2+2)/2)*((4*width_2)/(2*fingers_2)+0.29)'"
nrd="'0.29/(4*width_2)'" nrs="'0.29/(4*width_2)'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 140 560 0 0 {name=l49 lab=span1}
C {lab_pin.sym} 180 530 0 1 {name=l50 lab=source2}
C {lab_pin.sym} 180 560 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 180 590 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=M14
W=width_3
L=length_f
nf=fingers_3
ad="'int((fingers_3+1)/2)*(width_3)/(fingers_3)*0.29'"
as="'int((fingers_3+2)/2)*(width_3)/(fingers_3)*0.29'"
pd="'2*int((fingers_3+1)/2)*((width_3)/(fingers_3)+0.29)'"
ps="'2*int((fingers_3+2)/2)*((width_3)/(fingers_3)+0.29)'"
nrd="'0.29/(width_3)'" nrs="'0.29/(width_3)'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 700 0 0 {name=l53 lab=x}
C {lab_pin.sym} 20 670 0 1 {name=l54 lab=stage1}
C {lab_pin.sym} 20 700 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 20 730 0 1 {name=l56 lab=source3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 700 0 0 {name=M15
W="'8*width_3'"
L=0.15
nf="'4*fingers_3'"
ad="'int((4*fingers_3+1)/2)*(8*width_3)/(4*fingers_3)*0.29'"
as="'int((4*fingers_3+2)/2)*(8*width_3)/(4*fingers_3)*0.29'"
pd="'2*int((4*fingers_3+1)/2)*((8*width_3)/(4*fingers_3)+0.29)'"
ps="'2*int((4*fingers_3+2)/2)*((8*width_3)/(4*fingers_3)+0.29)'"
nrd="'0.29/(8*width_3)'" nrs="'0.29/(8*width_3)'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 140 700 0 0 {name=l57 lab=span1}
C {lab_pin.sym} 180 670 0 1 {name=l58 lab=source3}
C {lab_pin.sym} 180 700 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 180 730 0 1 {name=l60 lab=series}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 700 0 0 {name=M16
W="'8*width_3'"
L=0.15
nf="'4*fingers_3'"
ad="'int((4*fingers_3+1)/2)*(8*width_3)/(4*fingers_3)*0.29'"
as="'int((4*fingers_3+2)/2)*(8*width_3)/(4*fingers_3)*0.29'"
pd="'2*int((4*fingers_3+1)/2)*((8*width_3)/(4*fingers_3)+0.29)'"
ps="'2*int((4*fingers_3+2)/2)*((8*width_3)/(4*fingers_3)+0.29)'"
nrd="'0.29/(8*width_3)'" nrs="'0.29/(8*width_3)'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 300 700 0 0 {name=l61 lab=span0}
C {lab_pin.sym} 340 670 0 1 {name=l62 lab=series}
C {lab_pin.sym} 340 700 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 340 730 0 1 {name=l64 lab=vssa}
