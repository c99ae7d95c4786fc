hokdroop model: the analog blocks on fixed trims over a slow rail ramp, for the model's comparison

.include header.spice
.include cells.spice
.include parameters.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/regulator.spice
.include $ROOT/spice/encoder.spice
.options klu

* The trims are the model's calibrated ones, set from the start. The regulator has 40 cycles
* to start, then the rail rises 4.4 mV a conversion, an eighth of an LSB.
.param period={1/fclk}
.param t_enable={3*period}
.param t_ramp={43*period}
.param ramp_cycles=134
.param t_top={t_ramp+100p+ramp_cycles*period}
.param t_stop={t_top+4*period}
.csparam t_stop={t_stop}

vdda_source vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
xdecap vdda 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=150 m=150
vref_source vref_source 0 {vref}
rref vref_source vref 20
vrail_source vrail_source 0 pwl(0 1.385 {t_ramp} 1.385 {t_top} {1.385+4.4e-3*ramp_cycles})
rrail vrail_source vrail 5

vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
renable enable_source enable 50

* conversion, with the trim bits held as the calibration logic leaves them
vlow low 0 0
vo0 o0 0 {vdd*offset0}
vo1 o1 0 {vdd*offset1}
vo2 o2 0 {vdd*offset2}
vo3 o3 0 {vdd*offset3}
vo4 o4 0 {vdd*offset4}
vo5 o5 0 {vdd*offset5}
vn0 n0 0 {vdd*rail0}
vn1 n1 0 {vdd*rail1}
vn2 n2 0 {vdd*rail2}
vn3 n3 0 {vdd*rail3}
vn4 n4 0 {vdd*rail4}
vs0 s0 0 {vdd*span0}
vs1 s1 0 {vdd*span1}
vdone done 0 {vdd}

xphases vdda 0 clk enable low low low low low low done
+ o0 o1 o2 o3 o4 o5 n0 n1 n2 n3 n4 s0 s1
+ ckcap ckcal rstn sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5
+ ren rhold rdummy rsink r0 r1 r2 r3 r4 span0 span1 span0_b span1_b phases
xdivider vdda 0 vrail vref x sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 divider
xarray vcmp 0 x span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array
xregulator vdda 0 vref ren rhold rdummy rsink r0 r1 r2 r3 r4 vcmp feedback feedback regulator
xencoder vdda 0 ckcap c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ q0 q1 q2 q3 k1 k8 k15 encoder
cwc1 c1 0 5f
cwc2 c2 0 5f
cwc3 c3 0 5f
cwc4 c4 0 5f
cwc5 c5 0 5f
cwc6 c6 0 5f
cwc7 c7 0 5f
cwc8 c8 0 5f
cwc9 c9 0 5f
cwc10 c10 0 5f
cwc11 c11 0 5f
cwc12 c12 0 5f
cwc13 c13 0 5f
cwc14 c14 0 5f
cwc15 c15 0 5f

* the code as the output buffers see it
xcode0 q0 0 0 vdda vdda code0 sky130_fd_sc_hd__buf_2
xcode1 q1 0 0 vdda vdda code1 sky130_fd_sc_hd__buf_2
xcode2 q2 0 0 vdda vdda code2 sky130_fd_sc_hd__buf_2
xcode3 q3 0 0 vdda vdda code3 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set xtrtol=7
save v(clk) v(vrail_source) v(code0) v(code1) v(code2) v(code3) v(vcmp)
tran 100p $&t_stop
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(clk) v(vrail_source) v(code0) v(code1) v(code2) v(code3) v(vcmp)
.endc
.end
