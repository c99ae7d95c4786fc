demo buffer chain testbench

xfirst in mid vss vss vdd vdd sky130_fd_sc_hd__buf_1
xsecond mid out vss vss vdd vdd sky130_fd_sc_hd__buf_1
.end
