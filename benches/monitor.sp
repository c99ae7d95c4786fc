hokdroop monitor: power-down, calibration, ramp with the code centres, full-scale steps, power-down again

.include $ROOT/spice/phases.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/regulator.spice
.include $ROOT/spice/encoder.spice
.include $ROOT/spice/hokdroop.spice
.include $ROOT/spice/encoder_logic.spice
.options klu
.model calibration d_cosim simulation="$ROOT/build/cosim/hokdroop_cal.so" delay=50p

* stimulus times in clock periods, with the rising clock edges at k + 0.5 periods
.param period={1/fclk}
.param full_run={fclk < 150e6 ? 1 : 0}
.param t_enable={3*period}
.param t_ramp={157.6*period}
.param ramp_cycles={full_run ? 260 : 0}
.param ramp_start={full_run ? 1.39 : 1.9425}
.param t_top={t_ramp+100p+max(ramp_cycles*period, 100p)}
.param t_down={full_run ? t_top-100p+3.3*period : t_ramp+24.3*period}
.param t_up={t_down+24*period}
.param t_sleep={t_up+8*period}
.param t_stop={full_run ? t_sleep+400n : t_sleep+2*period}
.csparam t_stop={t_stop}

* analog supply through 0.2 ohm onto 270 pf of mim decoupling
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
xdecap vdda 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=150 m=150

vref_source vref_source 0 {vref}
rref vref_source vref 20

* mid-scale through calibration, then 1.39 V upwards at 2.24 mV a conversion, which crosses every
* code centre 1.4175 + 0.035 k V, then steps between the end centres; code 0 is held until the
* comparator rail has settled to its low-code level, so that the upward step starts from the worst case
* At 200 MS/s only the step row reads the run, so the ramp shrinks to a point at the top centre, held
* for as long as the low one before the downward step, and the run ends at power-down. Both steps keep
* the phase of the clock that they have at 125 MS/s, 0.4 periods after a rising edge. The deck
* branches by parameters alone, since an .if block left the kit's capacitor parameters undefined.
vrail_source vrail_source 0 pwl(0 1.68 {t_ramp} 1.68 {t_ramp+100p} {ramp_start}
+ {t_top} {ramp_start+2.24e-3*ramp_cycles} {t_top+100p} 1.9425
+ {t_down} 1.9425 {t_down+100p} 1.4175 {t_up} 1.4175 {t_up+100p} 1.9425)
rrail vrail_source vrail 5

vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd} {t_sleep} {vdd} {t_sleep+100p} 0)
renable enable_source enable 50

xdut vdda 0 vrail vref clk enable ckcap q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ mvalid o0 o1 o2 o3 o4 o5 n0 n1 n2 n3 n4 s0 s1 hokdroop_core

* The encoder, output register and output buffers run as logic with their kit cells' input load,
* and their supply is added by the post script from the encoder check. Their outputs are bridge
* sources, so the bench's load buffers would draw nothing that a figure reads and are left out.
xlogic 0 ckcap q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ mvalid o0 o1 o2 o3 o4 o5 n0 n1 n2 n3 n4 s0 s1
+ code0 code1 code2 code3 valid
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_offset4 trim_offset5
+ trim_rail0 trim_rail1 trim_rail2 trim_rail3 trim_rail4 trim_span0 trim_span1 encoder_logic
xlogic_load 0 ckcap q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ mvalid o0 o1 o2 o3 o4 o5 n0 n1 n2 n3 n4 s0 s1 encoder_load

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
