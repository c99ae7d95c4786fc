hokdroop calibration logic in d_cosim, development smoke run

* The comparators and the regulator are crude behavioural stand-ins, so this run only shows
* that the built library, the bridges and the kit cells around them carry the sequence to valid.
* It is a development check and judges no row of the specification.

.include $ROOT/spice/encoder.spice
.param rail=1.68

vsupply vdda 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 20n 0.1n 0.1n 3.9n 8n)
rclock clock_source clock_pin 50
venable enable_source 0 pwl(0 0 15n 0 15.1n {vdd})
renable enable_source enable_pin 50

* clock gates, the calibration clock stops once done is high
xgate clock_pin enable_pin 0 0 vdda vdda clock_gated sky130_fd_sc_hd__and2_1
xdriver clock_gated 0 0 vdda vdda ck sky130_fd_sc_hd__clkbuf_4
xcalibration_gate done ck 0 0 vdda vdda calibration_clock sky130_fd_sc_hd__and2b_1

* calibration logic
.model calibration d_cosim simulation="$ROOT/build/cosim/hokdroop_cal.so" delay=50p
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p

abridge_in [calibration_clock enable_pin k1 k8 k15]
+ [d_clock d_enable d_k1 d_k8 d_k15] to_logic
acalibration [d_clock d_enable d_k1 d_k8 d_k15]
+ [d_offset5 d_offset4 d_offset3 d_offset2 d_offset1 d_offset0
+ d_rail4 d_rail3 d_rail2 d_rail1 d_rail0 d_span1 d_span0
+ d_mcal d_ma d_mb d_mc d_mq d_sink d_valid d_done] calibration
abridge_out [d_offset5 d_offset4 d_offset3 d_offset2 d_offset1 d_offset0
+ d_rail4 d_rail3 d_rail2 d_rail1 d_rail0 d_span1 d_span0
+ d_mcal d_ma d_mb d_mc d_mq d_sink d_valid d_done]
+ [bridge_offset5 bridge_offset4 bridge_offset3 bridge_offset2 bridge_offset1 bridge_offset0
+ bridge_rail4 bridge_rail3 bridge_rail2 bridge_rail1 bridge_rail0 bridge_span1 bridge_span0
+ bridge_mcal bridge_ma bridge_mb bridge_mc bridge_mq bridge_sink bridge_valid bridge_done] from_logic

* a bridge output is an ideal source, so each signal reaches the circuit through a kit buffer
xbuffer_offset5 bridge_offset5 0 0 vdda vdda trim_offset5 sky130_fd_sc_hd__buf_2
xbuffer_offset4 bridge_offset4 0 0 vdda vdda trim_offset4 sky130_fd_sc_hd__buf_2
xbuffer_offset3 bridge_offset3 0 0 vdda vdda trim_offset3 sky130_fd_sc_hd__buf_2
xbuffer_offset2 bridge_offset2 0 0 vdda vdda trim_offset2 sky130_fd_sc_hd__buf_2
xbuffer_offset1 bridge_offset1 0 0 vdda vdda trim_offset1 sky130_fd_sc_hd__buf_2
xbuffer_offset0 bridge_offset0 0 0 vdda vdda trim_offset0 sky130_fd_sc_hd__buf_2
xbuffer_rail4 bridge_rail4 0 0 vdda vdda trim_rail4 sky130_fd_sc_hd__buf_2
xbuffer_rail3 bridge_rail3 0 0 vdda vdda trim_rail3 sky130_fd_sc_hd__buf_2
xbuffer_rail2 bridge_rail2 0 0 vdda vdda trim_rail2 sky130_fd_sc_hd__buf_2
xbuffer_rail1 bridge_rail1 0 0 vdda vdda trim_rail1 sky130_fd_sc_hd__buf_2
xbuffer_rail0 bridge_rail0 0 0 vdda vdda trim_rail0 sky130_fd_sc_hd__buf_2
xbuffer_span1 bridge_span1 0 0 vdda vdda trim_span1 sky130_fd_sc_hd__buf_2
xbuffer_span0 bridge_span0 0 0 vdda vdda trim_span0 sky130_fd_sc_hd__buf_2
xbuffer_mcal bridge_mcal 0 0 vdda vdda mcal sky130_fd_sc_hd__buf_2
xbuffer_ma bridge_ma 0 0 vdda vdda ma sky130_fd_sc_hd__buf_2
xbuffer_mb bridge_mb 0 0 vdda vdda mb sky130_fd_sc_hd__buf_2
xbuffer_mc bridge_mc 0 0 vdda vdda mc sky130_fd_sc_hd__buf_2
xbuffer_mq bridge_mq 0 0 vdda vdda mq sky130_fd_sc_hd__buf_2
xbuffer_sink bridge_sink 0 0 vdda vdda sink sky130_fd_sc_hd__buf_2
xbuffer_valid bridge_valid 0 0 vdda vdda valid sky130_fd_sc_hd__buf_2
xbuffer_done bridge_done 0 0 vdda vdda done sky130_fd_sc_hd__buf_2

* capture and encoder
xencoder vdda 0 ck c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ code0 code1 code2 code3 k1 k8 k15 encoder
xload_code0 code0 0 0 vdda vdda load_code0 sky130_fd_sc_hd__buf_1
xload_code1 code1 0 0 vdda vdda load_code1 sky130_fd_sc_hd__buf_1
xload_code2 code2 0 0 vdda vdda load_code2 sky130_fd_sc_hd__buf_1
xload_code3 code3 0 0 vdda vdda load_code3 sky130_fd_sc_hd__buf_1
xload_valid valid 0 0 vdda vdda load_valid sky130_fd_sc_hd__buf_1

* group selections and trim held through the share phase, as the sampler holds its charge
xhold_mcal mcal ck 0 0 vdda vdda held_mcal sky130_fd_sc_hd__dlxtp_1
xhold_ma ma ck 0 0 vdda vdda held_ma sky130_fd_sc_hd__dlxtp_1
xhold_mb mb ck 0 0 vdda vdda held_mb sky130_fd_sc_hd__dlxtp_1
xhold_mc mc ck 0 0 vdda vdda held_mc sky130_fd_sc_hd__dlxtp_1
xhold_mq mq ck 0 0 vdda vdda held_mq sky130_fd_sc_hd__dlxtp_1
xhold_offset5 trim_offset5 ck 0 0 vdda vdda held_offset5 sky130_fd_sc_hd__dlxtp_1
xhold_offset4 trim_offset4 ck 0 0 vdda vdda held_offset4 sky130_fd_sc_hd__dlxtp_1
xhold_offset3 trim_offset3 ck 0 0 vdda vdda held_offset3 sky130_fd_sc_hd__dlxtp_1
xhold_offset2 trim_offset2 ck 0 0 vdda vdda held_offset2 sky130_fd_sc_hd__dlxtp_1
xhold_offset1 trim_offset1 ck 0 0 vdda vdda held_offset1 sky130_fd_sc_hd__dlxtp_1
xhold_offset0 trim_offset0 ck 0 0 vdda vdda held_offset0 sky130_fd_sc_hd__dlxtp_1

* stand-in divider, rail and comparators
.func decide(level, threshold) {0.5 * (1 + tanh((level - threshold) / 2m))}
btrim trim 0 v = (32 * v(held_offset5) + 16 * v(held_offset4) + 8 * v(held_offset3)
+ + 4 * v(held_offset2) + 2 * v(held_offset1) + v(held_offset0)) / {vdd}
bunits units 0 v = (10 * v(held_mcal) + 2 * (v(held_ma) + v(held_mb) + v(held_mc)) + 0.05 * v(held_mq)) / {vdd}
bx x 0 v = ({vref} * v(units) + {rail} * 10 * (1 - v(held_mcal) / {vdd})) / (20.5 + 0.18 * v(trim))
btarget rail_target 0 v = 1.2 + 0.4 / 31 * (16 * v(trim_rail4) + 8 * v(trim_rail3) + 4 * v(trim_rail2)
+ + 2 * v(trim_rail1) + v(trim_rail0)) / {vdd}
rlag rail_target vcmp 1k
clag vcmp 0 16p
* a span 30% wider than designed, which the span fingers narrow by 0.285 a code
bspread spread 0 v = 1.3 - 0.285 * ((2 * v(trim_span1) + v(trim_span0)) / {vdd} - 1)
bcomparator1 drive1 0 v = v(vcmp) * decide(v(x), 0.672 - 0.098 * v(spread) + 0.3333 * (v(vcmp) - 1.4))
bcomparator2 drive2 0 v = v(vcmp) * decide(v(x), 0.672 - 0.084 * v(spread) + 0.3571 * (v(vcmp) - 1.4))
bcomparator3 drive3 0 v = v(vcmp) * decide(v(x), 0.672 - 0.070 * v(spread) + 0.3810 * (v(vcmp) - 1.4))
bcomparator4 drive4 0 v = v(vcmp) * decide(v(x), 0.672 - 0.056 * v(spread) + 0.4048 * (v(vcmp) - 1.4))
bcomparator5 drive5 0 v = v(vcmp) * decide(v(x), 0.672 - 0.042 * v(spread) + 0.4286 * (v(vcmp) - 1.4))
bcomparator6 drive6 0 v = v(vcmp) * decide(v(x), 0.672 - 0.028 * v(spread) + 0.4524 * (v(vcmp) - 1.4))
bcomparator7 drive7 0 v = v(vcmp) * decide(v(x), 0.672 - 0.014 * v(spread) + 0.4762 * (v(vcmp) - 1.4))
bcomparator8 drive8 0 v = v(vcmp) * decide(v(x), 0.672 + 0.5000 * (v(vcmp) - 1.4))
bcomparator9 drive9 0 v = v(vcmp) * decide(v(x), 0.672 + 0.014 * v(spread) + 0.5238 * (v(vcmp) - 1.4))
bcomparator10 drive10 0 v = v(vcmp) * decide(v(x), 0.672 + 0.028 * v(spread) + 0.5476 * (v(vcmp) - 1.4))
bcomparator11 drive11 0 v = v(vcmp) * decide(v(x), 0.672 + 0.042 * v(spread) + 0.5714 * (v(vcmp) - 1.4))
bcomparator12 drive12 0 v = v(vcmp) * decide(v(x), 0.672 + 0.056 * v(spread) + 0.5952 * (v(vcmp) - 1.4))
bcomparator13 drive13 0 v = v(vcmp) * decide(v(x), 0.672 + 0.070 * v(spread) + 0.6190 * (v(vcmp) - 1.4))
bcomparator14 drive14 0 v = v(vcmp) * decide(v(x), 0.672 + 0.084 * v(spread) + 0.6429 * (v(vcmp) - 1.4))
bcomparator15 drive15 0 v = v(vcmp) * decide(v(x), 0.672 + 0.098 * v(spread) + 0.6667 * (v(vcmp) - 1.4))
rcomparator1 drive1 c1 2k
rcomparator2 drive2 c2 2k
rcomparator3 drive3 c3 2k
rcomparator4 drive4 c4 2k
rcomparator5 drive5 c5 2k
rcomparator6 drive6 c6 2k
rcomparator7 drive7 c7 2k
rcomparator8 drive8 c8 2k
rcomparator9 drive9 c9 2k
rcomparator10 drive10 c10 2k
rcomparator11 drive11 c11 2k
rcomparator12 drive12 c12 2k
rcomparator13 drive13 c13 2k
rcomparator14 drive14 c14 2k
rcomparator15 drive15 c15 2k

.control
set num_threads=1
save valid done calibration_clock ck vcmp x trim_span1 trim_span0 trim_offset5 trim_offset4 trim_offset3 trim_offset2 trim_offset1 trim_offset0 trim_rail4 trim_rail3 trim_rail2 trim_rail1 trim_rail0
tran 50p 1.2u
meas tran valid_at when v(valid)=0.9 rise=1
meas tran clock_after_done max v(calibration_clock) from=1.1u to=1.2u
let wake_ns = (valid_at - 15.1e-9) * 1e9
let last = length(time) - 1
let offset_code = 32 * (v(trim_offset5)[last] gt 0.9) + 16 * (v(trim_offset4)[last] gt 0.9) + 8 * (v(trim_offset3)[last] gt 0.9) + 4 * (v(trim_offset2)[last] gt 0.9) + 2 * (v(trim_offset1)[last] gt 0.9) + (v(trim_offset0)[last] gt 0.9)
let rail_code = 16 * (v(trim_rail4)[last] gt 0.9) + 8 * (v(trim_rail3)[last] gt 0.9) + 4 * (v(trim_rail2)[last] gt 0.9) + 2 * (v(trim_rail1)[last] gt 0.9) + (v(trim_rail0)[last] gt 0.9)
let span_code = 2 * (v(trim_span1)[last] gt 0.9) + (v(trim_span0)[last] gt 0.9)
echo wake_ns = $&wake_ns
echo offset_code = $&offset_code
echo rail_code = $&rail_code
echo span_code = $&span_code
.endc

.end
