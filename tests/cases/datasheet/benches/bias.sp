demo bias testbench

xbias vdd 0 nbias
+ pbias bias w=1
.end
