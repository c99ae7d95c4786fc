* hokdroop supply-droop monitor
* the deck defines the d_cosim model "calibration", whose library path it alone can name

.subckt hokdroop vdda vssa vrail vref clk enable code0 code1 code2 code3 valid
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_offset4 trim_offset5
+ trim_rail0 trim_rail1 trim_rail2 trim_rail3 trim_rail4 trim_span0 trim_span1

xcore vdda vssa vrail vref clk enable ckcap q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ mvalid o0 o1 o2 o3 o4 o5 n0 n1 n2 n3 n4 s0 s1 hokdroop_core
xencode vdda vssa ckcap q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ register0 register1 register2 register3 encode
xoutputs vdda vssa register0 register1 register2 register3 mvalid o0 o1 o2 o3 o4 o5 n0 n1 n2 n3 n4 s0 s1
+ code0 code1 code2 code3 valid
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_offset4 trim_offset5
+ trim_rail0 trim_rail1 trim_rail2 trim_rail3 trim_rail4 trim_span0 trim_span1 outputs
.ends hokdroop

* analog blocks, capture and calibration logic, without the logic after the capture flip-flops
.subckt hokdroop_core vdda vssa vrail vref clk enable ckcap q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ mvalid o0 o1 o2 o3 o4 o5 n0 n1 n2 n3 n4 s0 s1

xphases vdda vssa clk enable mcal ma mb mc mq msink mdone
+ o0 o1 o2 o3 o4 o5 n0 n1 n2 n3 n4 s0 s1
+ ckcap ckcal rstn sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5
+ ren rhold rdummy rsink r0 r1 r2 r3 r4 span0 span1 span0_b span1_b phases

xdivider vdda vssa vrail vref x sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 divider

xarray vcmp vssa x span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array

* the tap tree reaches the amplifier input by a wire, the two ports of one net
xregulator vdda vssa vref ren rhold rdummy rsink r0 r1 r2 r3 r4 vcmp feedback feedback regulator

xcapture vdda vssa ckcap c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 k1 k8 k15 capture

* calibration logic
.model calibration_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model calibration_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p
abridge_in [ckcal rstn k1 k8 k15] [d_clock d_enable d_k1 d_k8 d_k15] calibration_in
acalibration [d_clock d_enable d_k1 d_k8 d_k15]
+ [d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_n4 d_n3 d_n2 d_n1 d_n0 d_s1 d_s0
+ d_mcal d_ma d_mb d_mc d_mq d_sink d_valid d_done] calibration
abridge_out [d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_n4 d_n3 d_n2 d_n1 d_n0 d_s1 d_s0
+ d_mcal d_ma d_mb d_mc d_mq d_sink d_valid d_done]
+ [o5 o4 o3 o2 o1 o0 n4 n3 n2 n1 n0 s1 s0 mcal ma mb mc mq msink mvalid mdone] calibration_out

* wire estimates on the comparator outputs
cwc1 c1 vssa 5f
cwc2 c2 vssa 5f
cwc3 c3 vssa 5f
cwc4 c4 vssa 5f
cwc5 c5 vssa 5f
cwc6 c6 vssa 5f
cwc7 c7 vssa 5f
cwc8 c8 vssa 5f
cwc9 c9 vssa 5f
cwc10 c10 vssa 5f
cwc11 c11 vssa 5f
cwc12 c12 vssa 5f
cwc13 c13 vssa 5f
cwc14 c14 vssa 5f
cwc15 c15 vssa 5f
.ends hokdroop_core
