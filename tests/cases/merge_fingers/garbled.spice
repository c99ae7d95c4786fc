.subckt pair vcmp vssa x out
X0 out x vcmp vcmp sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=4.0 w=2 l=0.7
R0 out vssa 12.5
.ends pair
