* two comparator devices drawn as fingers, with one finger of the PMOS drawn the other way round
.subckt pair vcmp vssa x out
X0 out x vcmp vcmp sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=4.0 w=2 l=0.7
X1 vcmp x out vcmp sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.0 as=0.2 ps=2.2 w=2 l=0.7
X2 out x vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.25 pd=2.3 as=0.25 ps=2.3 w=1.5 l=1
X3 out x vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.25 pd=2.3 as=0.25 ps=2.3 w=1.5 l=1
X4 out x vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.25 pd=2.3 as=0.25 ps=2.3 w=1.5
+ l=1
X5 out x vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X6 out vcmp vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
Cw0 out vssa 1.5e-16
Cw1 x vcmp 2.25e-15
.ends pair
