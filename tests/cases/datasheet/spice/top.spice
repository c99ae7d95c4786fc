* demo top level
.subckt top vdd vss in out
xcore vdd vss in
+ out core
xload out vss vss vdd vdd load sky130_fd_sc_hd__buf_1
.ends
