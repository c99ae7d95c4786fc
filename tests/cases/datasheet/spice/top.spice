* demo top level
.subckt top vdd vss in out
xcore vdd vss in
+ out core
.ends
