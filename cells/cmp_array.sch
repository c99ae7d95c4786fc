v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/cmp_array_schematic.py} -240 -200 0 0 0.25 0.25 {}
T {threshold at x, tt, 27 C, vcmp 1.40 V, span code 1} -240 -160 0 0 0.25 0.25 {}
C {iopin.sym} -300 -80 0 0 {name=p1 lab=vcmp}
C {iopin.sym} -300 -40 0 0 {name=p2 lab=vssa}
C {ipin.sym} -280 0 0 0 {name=p3 lab=x}
C {ipin.sym} -280 40 0 0 {name=p4 lab=span0}
C {ipin.sym} -280 80 0 0 {name=p5 lab=span1}
C {ipin.sym} -280 120 0 0 {name=p6 lab=span0_b}
C {ipin.sym} -280 160 0 0 {name=p7 lab=span1_b}
C {opin.sym} -300 200 0 0 {name=p8 lab=c1}
C {opin.sym} -300 240 0 0 {name=p9 lab=c2}
C {opin.sym} -300 280 0 0 {name=p10 lab=c3}
C {opin.sym} -300 320 0 0 {name=p11 lab=c4}
C {opin.sym} -300 360 0 0 {name=p12 lab=c5}
C {opin.sym} -300 400 0 0 {name=p13 lab=c6}
C {opin.sym} -300 440 0 0 {name=p14 lab=c7}
C {opin.sym} -300 480 0 0 {name=p15 lab=c8}
C {opin.sym} -300 520 0 0 {name=p16 lab=c9}
C {opin.sym} -300 560 0 0 {name=p17 lab=c10}
C {opin.sym} -300 600 0 0 {name=p18 lab=c11}
C {opin.sym} -300 640 0 0 {name=p19 lab=c12}
C {opin.sym} -300 680 0 0 {name=p20 lab=c13}
C {opin.sym} -300 720 0 0 {name=p21 lab=c14}
C {opin.sym} -300 760 0 0 {name=p22 lab=c15}
C {cmp_span.sym} 0 0 0 0 {name=xdummy_low width_n=19.33 length_n=0.45 fingers_n=8 width_p=10.04 length_p=0.6 fingers_p=4 width_1=7.18 fingers_1=3 width_2=14.59 fingers_2=6 width_3=32.08 fingers_3=13 length_f=0.45}
C {lab_pin.sym} 0 -40 0 1 {name=l1 lab=vcmp}
C {lab_pin.sym} 0 40 0 1 {name=l2 lab=vssa}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 40 0 0 1 {name=l4 lab=dummy_low}
T {dummy, as c1} -30 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 20 0 0 {name=l5 lab=span0_b}
C {lab_pin.sym} -40 -20 0 0 {name=l6 lab=span1_b}
C {cmp_span.sym} 200 0 0 0 {name=x1 width_n=19.33 length_n=0.45 fingers_n=8 width_p=10.04 length_p=0.6 fingers_p=4 width_1=7.18 fingers_1=3 width_2=14.59 fingers_2=6 width_3=32.08 fingers_3=13 length_f=0.45}
C {lab_pin.sym} 200 -40 0 1 {name=l7 lab=vcmp}
C {lab_pin.sym} 200 40 0 1 {name=l8 lab=vssa}
C {lab_pin.sym} 160 0 0 0 {name=l9 lab=x}
C {lab_pin.sym} 240 0 0 1 {name=l10 lab=c1}
T {0.574 V} 170 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 20 0 0 {name=l11 lab=span0_b}
C {lab_pin.sym} 160 -20 0 0 {name=l12 lab=span1_b}
C {cmp_span.sym} 400 0 0 0 {name=x2 width_n=17.29 length_n=0.5 fingers_n=7 width_p=12.68 length_p=0.7 fingers_p=5 width_1=5.2 fingers_1=2 width_2=9.86 fingers_2=4 width_3=19.76 fingers_3=8 length_f=0.5}
C {lab_pin.sym} 400 -40 0 1 {name=l13 lab=vcmp}
C {lab_pin.sym} 400 40 0 1 {name=l14 lab=vssa}
C {lab_pin.sym} 360 0 0 0 {name=l15 lab=x}
C {lab_pin.sym} 440 0 0 1 {name=l16 lab=c2}
T {0.588 V} 370 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 20 0 0 {name=l17 lab=span0_b}
C {lab_pin.sym} 360 -20 0 0 {name=l18 lab=span1_b}
C {cmp_span.sym} 600 0 0 0 {name=x3 width_n=16.5 length_n=0.6 fingers_n=6 width_p=13.96 length_p=0.7 fingers_p=6 width_1=3.84 fingers_1=2 width_2=6.66 fingers_2=3 width_3=11.95 fingers_3=5 length_f=0.6}
C {lab_pin.sym} 600 -40 0 1 {name=l19 lab=vcmp}
C {lab_pin.sym} 600 40 0 1 {name=l20 lab=vssa}
C {lab_pin.sym} 560 0 0 0 {name=l21 lab=x}
C {lab_pin.sym} 640 0 0 1 {name=l22 lab=c3}
T {0.602 V} 570 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 20 0 0 {name=l23 lab=span0_b}
C {lab_pin.sym} 560 -20 0 0 {name=l24 lab=span1_b}
C {cmp_span.sym} 800 0 0 0 {name=x4 width_n=15.88 length_n=0.7 fingers_n=6 width_p=15.09 length_p=0.7 fingers_p=6 width_1=2.65 fingers_1=1 width_2=4.41 fingers_2=2 width_3=7.21 fingers_3=3 length_f=0.7}
C {lab_pin.sym} 800 -40 0 1 {name=l25 lab=vcmp}
C {lab_pin.sym} 800 40 0 1 {name=l26 lab=vssa}
C {lab_pin.sym} 760 0 0 0 {name=l27 lab=x}
C {lab_pin.sym} 840 0 0 1 {name=l28 lab=c4}
T {0.616 V} 770 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 20 0 0 {name=l29 lab=span0_b}
C {lab_pin.sym} 760 -20 0 0 {name=l30 lab=span1_b}
C {cmp_span.sym} 1000 0 0 0 {name=x5 width_n=15.41 length_n=0.8 fingers_n=6 width_p=16.17 length_p=0.7 fingers_p=6 width_1=1.87 fingers_1=1 width_2=2.76 fingers_2=1 width_3=4.3 fingers_3=2 length_f=0.8}
C {lab_pin.sym} 1000 -40 0 1 {name=l31 lab=vcmp}
C {lab_pin.sym} 1000 40 0 1 {name=l32 lab=vssa}
C {lab_pin.sym} 960 0 0 0 {name=l33 lab=x}
C {lab_pin.sym} 1040 0 0 1 {name=l34 lab=c5}
T {0.630 V} 970 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 20 0 0 {name=l35 lab=span0_b}
C {lab_pin.sym} 960 -20 0 0 {name=l36 lab=span1_b}
C {cmp_span.sym} 1200 0 0 0 {name=x6 width_n=15.7 length_n=0.8 fingers_n=6 width_p=18.93 length_p=0.7 fingers_p=8 width_1=1.28 fingers_1=1 width_2=1.77 fingers_2=1 width_3=2.44 fingers_3=1 length_f=0.8}
C {lab_pin.sym} 1200 -40 0 1 {name=l37 lab=vcmp}
C {lab_pin.sym} 1200 40 0 1 {name=l38 lab=vssa}
C {lab_pin.sym} 1160 0 0 0 {name=l39 lab=x}
C {lab_pin.sym} 1240 0 0 1 {name=l40 lab=c6}
T {0.644 V} 1170 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 20 0 0 {name=l41 lab=span0_b}
C {lab_pin.sym} 1160 -20 0 0 {name=l42 lab=span1_b}
C {cmp_span.sym} 1400 0 0 0 {name=x7 width_n=15.08 length_n=1 fingers_n=6 width_p=18.66 length_p=0.7 fingers_p=7 width_1=1.29 fingers_1=1 width_2=1.69 fingers_2=1 width_3=2.18 fingers_3=1 length_f=3}
C {lab_pin.sym} 1400 -40 0 1 {name=l43 lab=vcmp}
C {lab_pin.sym} 1400 40 0 1 {name=l44 lab=vssa}
C {lab_pin.sym} 1360 0 0 0 {name=l45 lab=x}
C {lab_pin.sym} 1440 0 0 1 {name=l46 lab=c7}
T {0.658 V} 1370 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 20 0 0 {name=l47 lab=span0_b}
C {lab_pin.sym} 1360 -20 0 0 {name=l48 lab=span1_b}
C {cmp.sym} 1600 0 0 0 {name=x8 width_n=14.14 length_n=1 fingers_n=6 width_p=19.94 length_p=0.7 fingers_p=8}
C {lab_pin.sym} 1600 -40 0 1 {name=l49 lab=vcmp}
C {lab_pin.sym} 1600 40 0 1 {name=l50 lab=vssa}
C {lab_pin.sym} 1560 0 0 0 {name=l51 lab=x}
C {lab_pin.sym} 1640 0 0 1 {name=l52 lab=c8}
T {0.672 V} 1570 60 0 0 0.2 0.2 {}
C {cmp_span.sym} 1800 0 0 0 {name=x9 width_n=12.9 length_n=1 fingers_n=5 width_p=23.88 length_p=0.7 fingers_p=10 width_1=1.29 fingers_1=1 width_2=1.1 fingers_2=1 width_3=0.86 fingers_3=1 length_f=2}
C {lab_pin.sym} 1800 -40 0 1 {name=l53 lab=vcmp}
C {lab_pin.sym} 1800 40 0 1 {name=l54 lab=vssa}
C {lab_pin.sym} 1760 0 0 0 {name=l55 lab=x}
C {lab_pin.sym} 1840 0 0 1 {name=l56 lab=c9}
T {0.686 V} 1770 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 20 0 0 {name=l57 lab=span0}
C {lab_pin.sym} 1760 -20 0 0 {name=l58 lab=span1}
C {cmp_span.sym} 2000 0 0 0 {name=x10 width_n=13.54 length_n=1 fingers_n=5 width_p=26.04 length_p=0.6 fingers_p=10 width_1=1.58 fingers_1=1 width_2=1.43 fingers_2=1 width_3=1.18 fingers_3=1 length_f=1}
C {lab_pin.sym} 2000 -40 0 1 {name=l59 lab=vcmp}
C {lab_pin.sym} 2000 40 0 1 {name=l60 lab=vssa}
C {lab_pin.sym} 1960 0 0 0 {name=l61 lab=x}
C {lab_pin.sym} 2040 0 0 1 {name=l62 lab=c10}
T {0.700 V} 1970 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 20 0 0 {name=l63 lab=span0}
C {lab_pin.sym} 1960 -20 0 0 {name=l64 lab=span1}
C {cmp_span.sym} 2200 0 0 0 {name=x11 width_n=11.94 length_n=1 fingers_n=5 width_p=29.1 length_p=0.6 fingers_p=12 width_1=2.05 fingers_1=1 width_2=1.92 fingers_2=1 width_3=1.63 fingers_3=1 length_f=1}
C {lab_pin.sym} 2200 -40 0 1 {name=l65 lab=vcmp}
C {lab_pin.sym} 2200 40 0 1 {name=l66 lab=vssa}
C {lab_pin.sym} 2160 0 0 0 {name=l67 lab=x}
C {lab_pin.sym} 2240 0 0 1 {name=l68 lab=c11}
T {0.714 V} 2170 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2160 20 0 0 {name=l69 lab=span0}
C {lab_pin.sym} 2160 -20 0 0 {name=l70 lab=span1}
C {cmp_span.sym} 2400 0 0 0 {name=x12 width_n=10.47 length_n=1.2 fingers_n=4 width_p=28.9 length_p=0.6 fingers_p=12 width_1=2.38 fingers_1=1 width_2=2.3 fingers_2=1 width_3=2.01 fingers_3=1 length_f=1.2}
C {lab_pin.sym} 2400 -40 0 1 {name=l71 lab=vcmp}
C {lab_pin.sym} 2400 40 0 1 {name=l72 lab=vssa}
C {lab_pin.sym} 2360 0 0 0 {name=l73 lab=x}
C {lab_pin.sym} 2440 0 0 1 {name=l74 lab=c12}
T {0.728 V} 2370 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 20 0 0 {name=l75 lab=span0}
C {lab_pin.sym} 2360 -20 0 0 {name=l76 lab=span1}
C {cmp_span.sym} 2600 0 0 0 {name=x13 width_n=9.04 length_n=1.2 fingers_n=4 width_p=31.8 length_p=0.6 fingers_p=13 width_1=2.6 fingers_1=1 width_2=2.62 fingers_2=1 width_3=2.34 fingers_3=1 length_f=1.2}
C {lab_pin.sym} 2600 -40 0 1 {name=l77 lab=vcmp}
C {lab_pin.sym} 2600 40 0 1 {name=l78 lab=vssa}
C {lab_pin.sym} 2560 0 0 0 {name=l79 lab=x}
C {lab_pin.sym} 2640 0 0 1 {name=l80 lab=c13}
T {0.742 V} 2570 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 20 0 0 {name=l81 lab=span0}
C {lab_pin.sym} 2560 -20 0 0 {name=l82 lab=span1}
C {cmp_span.sym} 2800 0 0 0 {name=x14 width_n=7.67 length_n=1.2 fingers_n=3 width_p=34.92 length_p=0.6 fingers_p=14 width_1=2.74 fingers_1=1 width_2=2.85 fingers_2=1 width_3=2.65 fingers_3=1 length_f=1.2}
C {lab_pin.sym} 2800 -40 0 1 {name=l83 lab=vcmp}
C {lab_pin.sym} 2800 40 0 1 {name=l84 lab=vssa}
C {lab_pin.sym} 2760 0 0 0 {name=l85 lab=x}
C {lab_pin.sym} 2840 0 0 1 {name=l86 lab=c14}
T {0.756 V} 2770 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 20 0 0 {name=l87 lab=span0}
C {lab_pin.sym} 2760 -20 0 0 {name=l88 lab=span1}
C {cmp_span.sym} 3000 0 0 0 {name=x15 width_n=6.57 length_n=1.2 fingers_n=3 width_p=38.1 length_p=0.6 fingers_p=15 width_1=2.8 fingers_1=1 width_2=3.02 fingers_2=1 width_3=2.89 fingers_3=1 length_f=1.2}
C {lab_pin.sym} 3000 -40 0 1 {name=l89 lab=vcmp}
C {lab_pin.sym} 3000 40 0 1 {name=l90 lab=vssa}
C {lab_pin.sym} 2960 0 0 0 {name=l91 lab=x}
C {lab_pin.sym} 3040 0 0 1 {name=l92 lab=c15}
T {0.770 V} 2970 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2960 20 0 0 {name=l93 lab=span0}
C {lab_pin.sym} 2960 -20 0 0 {name=l94 lab=span1}
C {cmp_span.sym} 3200 0 0 0 {name=xdummy_high width_n=6.57 length_n=1.2 fingers_n=3 width_p=38.1 length_p=0.6 fingers_p=15 width_1=2.8 fingers_1=1 width_2=3.02 fingers_2=1 width_3=2.89 fingers_3=1 length_f=1.2}
C {lab_pin.sym} 3200 -40 0 1 {name=l95 lab=vcmp}
C {lab_pin.sym} 3200 40 0 1 {name=l96 lab=vssa}
C {lab_pin.sym} 3160 0 0 0 {name=l97 lab=vssa}
C {lab_pin.sym} 3240 0 0 1 {name=l98 lab=dummy_high}
T {dummy, as c15} 3170 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 20 0 0 {name=l99 lab=span0}
C {lab_pin.sym} 3160 -20 0 0 {name=l100 lab=span1}
