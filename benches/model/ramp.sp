hokdroop model: the analog blocks on fixed trims over a slow rail ramp, for the model's comparison

.include header.spice
.include cells.spice
.include parameters.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/regulator.spice
.options klu

* The trims are the model's calibrated ones, set from the start. The regulator has start_cycles
* to start, then the rail rises rail_step a conversion from rail_start, both set by the testbench
* from the model's levels.
.param period={1/fclk}
.param t_enable={3*period}
.param t_ramp={t_enable+start_cycles*period}
.param t_top={t_ramp+100p+ramp_cycles*period}
.param t_stop={t_top+3*period}
.csparam t_stop={t_stop}

vdda_source vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
xdecap vdda 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=150 m=150
vref_source vref_source 0 {vref}
rref vref_source vref 20
vrail_source vrail_source 0 pwl(0 {rail_start} {t_ramp} {rail_start} {t_top} {rail_start+rail_step*ramp_cycles})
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

* The decisions are read straight from the capture flip-flops, which the encoder, the output
* register and the output buffers would only pass on. The output register's four clock pins stay
* on the capture clock as their Liberty capacitance, so that the capture edge keeps its time.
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
xcapture1 ckcap c1 0 0 vdda vdda q1 sky130_fd_sc_hd__dfxtp_1
xcapture2 ckcap c2 0 0 vdda vdda q2 sky130_fd_sc_hd__dfxtp_1
xcapture3 ckcap c3 0 0 vdda vdda q3 sky130_fd_sc_hd__dfxtp_1
xcapture4 ckcap c4 0 0 vdda vdda q4 sky130_fd_sc_hd__dfxtp_1
xcapture5 ckcap c5 0 0 vdda vdda q5 sky130_fd_sc_hd__dfxtp_1
xcapture6 ckcap c6 0 0 vdda vdda q6 sky130_fd_sc_hd__dfxtp_1
xcapture7 ckcap c7 0 0 vdda vdda q7 sky130_fd_sc_hd__dfxtp_1
xcapture8 ckcap c8 0 0 vdda vdda q8 sky130_fd_sc_hd__dfxtp_1
xcapture9 ckcap c9 0 0 vdda vdda q9 sky130_fd_sc_hd__dfxtp_1
xcapture10 ckcap c10 0 0 vdda vdda q10 sky130_fd_sc_hd__dfxtp_1
xcapture11 ckcap c11 0 0 vdda vdda q11 sky130_fd_sc_hd__dfxtp_1
xcapture12 ckcap c12 0 0 vdda vdda q12 sky130_fd_sc_hd__dfxtp_1
xcapture13 ckcap c13 0 0 vdda vdda q13 sky130_fd_sc_hd__dfxtp_1
xcapture14 ckcap c14 0 0 vdda vdda q14 sky130_fd_sc_hd__dfxtp_1
xcapture15 ckcap c15 0 0 vdda vdda q15 sky130_fd_sc_hd__dfxtp_1
cregister ckcap 0 7.2f

.control
set num_threads=1
save v(clk) v(vrail_source) v(vcmp) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 100p $&t_stop
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(clk) v(vrail_source) v(vcmp) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
