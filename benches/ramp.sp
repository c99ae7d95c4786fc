hokdroop ramp: calibration, then a full-scale ramp of 2.24 mV a conversion

.include $ROOT/spice/phases.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/regulator.spice
.include $ROOT/spice/encoder.spice
.include $ROOT/spice/hokdroop.spice
.options klu
.model calibration d_cosim simulation="$ROOT/build/cosim/hokdroop_cal.so" delay=50p

.param period={1/fclk}
.param t_enable=20n
.param t_ramp=1300n
.param t_end={t_ramp+2.07u}
.param t_stop={t_end+10n}
.csparam t_enable={t_enable}
.csparam t_ramp={t_ramp}
.csparam t_stop={t_stop}
.csparam half={vdd/2}

* supplies and references through their source impedances
vdda vdda 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 20

* rail at mid-scale during calibration, then 1.39 to 1.97 V at 2.24 mV a conversion
vrail_source vrail_source 0 pwl(0 1.68 {t_ramp-10n} 1.68 {t_ramp} 1.39 {t_end} {1.39+0.28e6*(t_end-t_ramp)})
rrail vrail_source vrail 5

* clock and enable through 50 ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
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
save v(clk) v(enable) v(vrail_source) v(valid) v(code0) v(code1) v(code2) v(code3) v(xdut.vcmp) i(vdda)
tran 100p $&t_stop

* conversion power over the ramp, and the comparator rail across valid
meas tran supply avg i(vdda) from=$&t_ramp to=$&t_stop
let power_mw = -1e3 * supply * @vdda[dc]
meas tran valid_at when v(valid)=$&half rise=1
let before_from = valid_at - 160n
let after_to = valid_at + 160n
meas tran rail_before avg v(xdut.vcmp) from=$&before_from to=$&valid_at
meas tran rail_after avg v(xdut.vcmp) from=$&valid_at to=$&after_to
let vcmp_shift_mv = 1e3 * (rail_after - rail_before)
print power_mw vcmp_shift_mv

linearize
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(clk) v(enable) v(vrail_source) v(valid) v(code0) v(code1) v(code2) v(code3) v(xdut.vcmp)
.endc
.end
