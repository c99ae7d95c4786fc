hokdroop convert: power-down, wake-up and calibration, the 16 code centres, power-down again

.include $ROOT/spice/phases.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/regulator.spice
.include $ROOT/spice/encoder.spice
.include $ROOT/spice/hokdroop.spice
.options klu
.model calibration d_cosim simulation="$ROOT/build/cosim/hokdroop_cal.so" delay=50p

.param period={1/fclk}
.param t_enable=100n
.param t_centres=1350n
.param dwell={4*period}
.param t_sleep={t_centres+16*dwell+20n}
.param t_stop={t_sleep+400n}
.csparam t_enable={t_enable}
.csparam t_sleep={t_sleep}
.csparam t_stop={t_stop}

* supplies and references through their source impedances
vdda vdda 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 20

* rail at mid-scale, then each code centre 1.4175 + 0.035 k V held for four cycles
vrail_source vrail_source 0 pwl(0 1.68 {t_centres} 1.68
+ {t_centres+1n} 1.4175 {t_centres+1*dwell} 1.4175 {t_centres+1*dwell+1n} 1.4525
+ {t_centres+2*dwell} 1.4525 {t_centres+2*dwell+1n} 1.4875 {t_centres+3*dwell} 1.4875
+ {t_centres+3*dwell+1n} 1.5225 {t_centres+4*dwell} 1.5225 {t_centres+4*dwell+1n} 1.5575
+ {t_centres+5*dwell} 1.5575 {t_centres+5*dwell+1n} 1.5925 {t_centres+6*dwell} 1.5925
+ {t_centres+6*dwell+1n} 1.6275 {t_centres+7*dwell} 1.6275 {t_centres+7*dwell+1n} 1.6625
+ {t_centres+8*dwell} 1.6625 {t_centres+8*dwell+1n} 1.6975 {t_centres+9*dwell} 1.6975
+ {t_centres+9*dwell+1n} 1.7325 {t_centres+10*dwell} 1.7325 {t_centres+10*dwell+1n} 1.7675
+ {t_centres+11*dwell} 1.7675 {t_centres+11*dwell+1n} 1.8025 {t_centres+12*dwell} 1.8025
+ {t_centres+12*dwell+1n} 1.8375 {t_centres+13*dwell} 1.8375 {t_centres+13*dwell+1n} 1.8725
+ {t_centres+14*dwell} 1.8725 {t_centres+14*dwell+1n} 1.9075 {t_centres+15*dwell} 1.9075
+ {t_centres+15*dwell+1n} 1.9425 {t_centres+16*dwell} 1.9425 {t_centres+16*dwell+1n} 1.68)
rrail vrail_source vrail 5

* clock and enable through 50 ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd} {t_sleep} {vdd} {t_sleep+100p} 0)
renable enable_source enable 50

xdut vdda 0 vrail vref clk enable code0 code1 code2 code3 valid
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_offset4 trim_offset5
+ trim_rail0 trim_rail1 trim_rail2 trim_rail3 trim_rail4 trim_span0 trim_span1 hokdroop

* a kit buffer on each output
xload0 code0 0 0 vdda vdda load0 sky130_fd_sc_hd__buf_1
xload1 code1 0 0 vdda vdda load1 sky130_fd_sc_hd__buf_1
xload2 code2 0 0 vdda vdda load2 sky130_fd_sc_hd__buf_1
xload3 code3 0 0 vdda vdda load3 sky130_fd_sc_hd__buf_1
xload4 valid 0 0 vdda vdda load4 sky130_fd_sc_hd__buf_1
xload5 trim_offset0 0 0 vdda vdda load5 sky130_fd_sc_hd__buf_1
xload6 trim_offset1 0 0 vdda vdda load6 sky130_fd_sc_hd__buf_1
xload7 trim_offset2 0 0 vdda vdda load7 sky130_fd_sc_hd__buf_1
xload8 trim_offset3 0 0 vdda vdda load8 sky130_fd_sc_hd__buf_1
xload9 trim_offset4 0 0 vdda vdda load9 sky130_fd_sc_hd__buf_1
xload10 trim_offset5 0 0 vdda vdda load10 sky130_fd_sc_hd__buf_1
xload11 trim_rail0 0 0 vdda vdda load11 sky130_fd_sc_hd__buf_1
xload12 trim_rail1 0 0 vdda vdda load12 sky130_fd_sc_hd__buf_1
xload13 trim_rail2 0 0 vdda vdda load13 sky130_fd_sc_hd__buf_1
xload14 trim_rail3 0 0 vdda vdda load14 sky130_fd_sc_hd__buf_1
xload15 trim_rail4 0 0 vdda vdda load15 sky130_fd_sc_hd__buf_1
xload16 trim_span0 0 0 vdda vdda load16 sky130_fd_sc_hd__buf_1
xload17 trim_span1 0 0 vdda vdda load17 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
* xspice devices would otherwise force trtol to 1 and multiply the time steps
set xtrtol=7
save v(clk) v(enable) v(vrail_source) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(trim_offset0) v(trim_offset1) v(trim_offset2) v(trim_offset3) v(trim_offset4) v(trim_offset5)
+ v(trim_rail0) v(trim_rail1) v(trim_rail2) v(trim_rail3) v(trim_rail4) v(xdut.vcmp) i(vdda)
tran 100p $&t_stop

* power-down current, the first window after the op point and the second after a real reset,
* once the comparator rail has discharged
meas tran sleep_first avg i(vdda) from=40n to=$&t_enable
let t_from = t_sleep + 250n
meas tran sleep_last avg i(vdda) from=$&t_from to=$&t_stop
let sleep_ua = -1e6 * sleep_last
let sleep_first_ua = -1e6 * sleep_first
print sleep_ua sleep_first_ua

linearize
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(enable) v(vrail_source) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(trim_offset0) v(trim_offset1) v(trim_offset2) v(trim_offset3) v(trim_offset4) v(trim_offset5)
+ v(trim_rail0) v(trim_rail1) v(trim_rail2) v(trim_rail3) v(trim_rail4) v(xdut.vcmp)
.endc
.end
