demo converter testbench

.include $ROOT/spice/top.spice
xdut vdd 0 in out top
.end
