v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname width_n=@width_n length_n=@length_n fingers_n=@fingers_n width_p=@width_p length_p=@length_p fingers_p=@fingers_p width_1=@width_1 fingers_1=@fingers_1 width_2=@width_2 fingers_2=@fingers_2 width_3=@width_3 fingers_3=@fingers_3 length_f=@length_f"
template="name=x1 width_n=14.2 length_n=1 fingers_n=4 width_p=21 length_p=0.7 fingers_p=8 width_1=2 fingers_1=1 width_2=2 fingers_2=1 width_3=2 fingers_3=1 length_f=0.7"
}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 20 -30 20 30 {}
L 4 -20 30 20 30 {}
L 4 -20 -30 -20 30 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 -40 -20 -20 -20 {}
L 4 20 0 40 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vcmp dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vssa dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=x dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
B 5 -42.5 17.5 -37.5 22.5 {name=span0 dir=in}
B 5 -42.5 -22.5 -37.5 -17.5 {name=span1 dir=in}
T {@symname} -15 -5 0 0 0.2 0.2 {}
T {@name} 22 -45 0 0 0.2 0.2 {}
T {vcmp} 3 -28 0 0 0.15 0.15 {}
T {vssa} 3 18 0 0 0.15 0.15 {}
T {x} -17 -12 0 0 0.15 0.15 {}
T {span0} -17 8 0 0 0.12 0.12 {}
T {span1} -17 -32 0 0 0.12 0.12 {}
T {out} 3 -12 0 0 0.15 0.15 {}
