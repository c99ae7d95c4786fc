hokdroop monitor: power-down, calibration, code centres, ramp, full-scale steps, power-down again

.include $ROOT/spice/phases.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/regulator.spice
.include $ROOT/spice/encoder.spice
.include $ROOT/spice/hokdroop.spice
.options klu
.model calibration d_cosim simulation="$ROOT/build/cosim/hokdroop_cal.so" delay=50p

* stimulus times in clock periods, with the rising clock edges at k + 0.5 periods
.param period={1/fclk}
.param t_enable={3*period}
.param t_centres={157.6*period}
.param dwell={3*period}
.param t_ramp={t_centres+16*dwell}
.param ramp_cycles=260
.param t_top={t_ramp+100p+ramp_cycles*period}
.param t_down={t_centres+16*dwell+263.3*period}
.param t_up={t_down+24*period}
.param t_sleep={t_up+8*period}
.param t_stop={t_sleep+400n}
.csparam t_stop={t_stop}

* analog supply through 0.2 ohm onto 270 pf of mim decoupling
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
xdecap vdda 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=150 m=150

vref_source vref_source 0 {vref}
rref vref_source vref 20

* mid-scale through calibration, the centres 1.4175 + 0.035 k V, 1.39 V upwards at 2.24 mV a
* conversion, then steps between the end centres; code 0 is held until the comparator rail has
* settled to its low-code level, so that the upward step starts from the worst case
vrail_source vrail_source 0 pwl(0 1.68 {t_centres} 1.68
+ {t_centres+100p} 1.4175 {t_centres+1*dwell} 1.4175 {t_centres+1*dwell+100p} 1.4525
+ {t_centres+2*dwell} 1.4525 {t_centres+2*dwell+100p} 1.4875 {t_centres+3*dwell} 1.4875
+ {t_centres+3*dwell+100p} 1.5225 {t_centres+4*dwell} 1.5225 {t_centres+4*dwell+100p} 1.5575
+ {t_centres+5*dwell} 1.5575 {t_centres+5*dwell+100p} 1.5925 {t_centres+6*dwell} 1.5925
+ {t_centres+6*dwell+100p} 1.6275 {t_centres+7*dwell} 1.6275 {t_centres+7*dwell+100p} 1.6625
+ {t_centres+8*dwell} 1.6625 {t_centres+8*dwell+100p} 1.6975 {t_centres+9*dwell} 1.6975
+ {t_centres+9*dwell+100p} 1.7325 {t_centres+10*dwell} 1.7325 {t_centres+10*dwell+100p} 1.7675
+ {t_centres+11*dwell} 1.7675 {t_centres+11*dwell+100p} 1.8025 {t_centres+12*dwell} 1.8025
+ {t_centres+12*dwell+100p} 1.8375 {t_centres+13*dwell} 1.8375 {t_centres+13*dwell+100p} 1.8725
+ {t_centres+14*dwell} 1.8725 {t_centres+14*dwell+100p} 1.9075 {t_centres+15*dwell} 1.9075
+ {t_centres+15*dwell+100p} 1.9425 {t_ramp} 1.9425 {t_ramp+100p} 1.39
+ {t_top} {1.39+2.24e-3*ramp_cycles} {t_top+100p} 1.9425
+ {t_down} 1.9425 {t_down+100p} 1.4175 {t_up} 1.4175 {t_up+100p} 1.9425)
rrail vrail_source vrail 5

vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd} {t_sleep} {vdd} {t_sleep+100p} 0)
renable enable_source enable 50

xdut vdda 0 vrail vref clk enable code0 code1 code2 code3 valid
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_offset4 trim_offset5
+ trim_rail0 trim_rail1 trim_rail2 trim_rail3 trim_rail4 trim_span0 trim_span1 hokdroop

* output loads on a supply of their own, outside the measured current
vload vload 0 {vdd}
xload0 code0 0 0 vload vload load0 sky130_fd_sc_hd__buf_1
xload1 code1 0 0 vload vload load1 sky130_fd_sc_hd__buf_1
xload2 code2 0 0 vload vload load2 sky130_fd_sc_hd__buf_1
xload3 code3 0 0 vload vload load3 sky130_fd_sc_hd__buf_1
xload4 valid 0 0 vload vload load4 sky130_fd_sc_hd__buf_1
xload5 trim_offset0 0 0 vload vload load5 sky130_fd_sc_hd__buf_1
xload6 trim_offset1 0 0 vload vload load6 sky130_fd_sc_hd__buf_1
xload7 trim_offset2 0 0 vload vload load7 sky130_fd_sc_hd__buf_1
xload8 trim_offset3 0 0 vload vload load8 sky130_fd_sc_hd__buf_1
xload9 trim_offset4 0 0 vload vload load9 sky130_fd_sc_hd__buf_1
xload10 trim_offset5 0 0 vload vload load10 sky130_fd_sc_hd__buf_1
xload11 trim_rail0 0 0 vload vload load11 sky130_fd_sc_hd__buf_1
xload12 trim_rail1 0 0 vload vload load12 sky130_fd_sc_hd__buf_1
xload13 trim_rail2 0 0 vload vload load13 sky130_fd_sc_hd__buf_1
xload14 trim_rail3 0 0 vload vload load14 sky130_fd_sc_hd__buf_1
xload15 trim_rail4 0 0 vload vload load15 sky130_fd_sc_hd__buf_1
xload16 trim_span0 0 0 vload vload load16 sky130_fd_sc_hd__buf_1
xload17 trim_span1 0 0 vload vload load17 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
* xspice devices would otherwise force trtol to 1 and multiply the time steps; a looser xtrtol of
* 14 with a 1 ns step cap halved the time points but moved the trims and gave false ramp codes
set xtrtol=7
* The calibration at tt is decided within the solver's error. A 1 ns step cap, device bypass, gear
* integration and 2.1 fF capacitors in place of the load buffers each moved the trims from 31/11 to
* 33/9, and none cut the time by more than a fifth, since the steps average 85 ps without the cap.
save v(clk) v(enable) v(vrail_source) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(trim_offset0) v(trim_offset1) v(trim_offset2) v(trim_offset3) v(trim_offset4) v(trim_offset5)
+ v(trim_rail0) v(trim_rail1) v(trim_rail2) v(trim_rail3) v(trim_rail4) v(trim_span0) v(trim_span1)
+ v(xdut.vcmp) i(vdda)
rusage all
tran 100p $&t_stop
rusage all
set wr_singlescale
set wr_vecnames
wrdata monitor.dat v(clk) v(enable) v(vrail_source) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(trim_offset0) v(trim_offset1) v(trim_offset2) v(trim_offset3) v(trim_offset4) v(trim_offset5)
+ v(trim_rail0) v(trim_rail1) v(trim_rail2) v(trim_rail3) v(trim_rail4) v(trim_span0) v(trim_span1)
+ v(xdut.vcmp) i(vdda)
.endc
.end
