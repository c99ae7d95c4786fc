hokdroop phases: reset pulse, x reset release, evaluation start and trim drivers after the calibration logic's clock

.include $ROOT/spice/phases.spice
.include $ROOT/spice/divider.spice

.param period={1/fclk}
.param t_enable={2*period}
.param t_stop={8*period}
.csparam t_stop={t_stop}
.csparam supply_volts={vdd}

vdda_source vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
xdecouple vdda 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100
vref_source vref_source 0 {vref}
rref vref_source vref 20
vrail_source vrail_source 0 1.68
rrail vrail_source vrail 5

vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
renable enable_source enable 50

* calibration with the reference on 14 units, offset trim 29, rail trim 16, span code 1; the
* offset trim's top bit rises 1 ns after the sixth edge, inside the reset pulse, to time its drivers
vhigh high 0 {vdd}
vlow low 0 0
vtop top 0 pwl(0 0 {7.5*period+1n} 0 {7.5*period+1.1n} {vdd})
xphases vdda 0 clk enable high high high low low low low
+ high low high high high top low low low low high high low
+ ckcap ckcal rstn sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5
+ ren rhold rdummy rsink r0 r1 r2 r3 r4 span0 span1 span0_b span1_b phases
xdivider vdda 0 vrail vref x sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 divider
vcmp_source vcmp 0 1.46
xarray vcmp 0 x span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array

.control
set num_threads=1
save v(ckcal) v(xphases.reset) v(pr) v(xphases.evaluate) v(top) v(t5) v(tb5)
tran 20p $&t_stop
let half = supply_volts/2
meas tran clock_edge when v(ckcal)=$&half rise=6
meas tran reset_end when v(xphases.reset)=$&half td=$&clock_edge fall=1
meas tran release when v(pr)=$&half td=$&clock_edge fall=1
meas tran inputs when v(xphases.evaluate)=$&half td=$&clock_edge rise=1
let pulse_end_ns = (reset_end - clock_edge)*1e9
let x_reset_release_ns = (release - clock_edge)*1e9
let evaluation_start_ns = (inputs - clock_edge)*1e9
meas tran top_edge when v(top)=$&half rise=1
meas tran top_on when v(t5)=$&half rise=1
meas tran top_off when v(tb5)=$&half fall=1
let trim_driver_ns = (max(top_on, top_off) - top_edge)*1e9
let output_deadline_ns = x_reset_release_ns - trim_driver_ns
print pulse_end_ns x_reset_release_ns evaluation_start_ns trim_driver_ns output_deadline_ns
.endc
.end
