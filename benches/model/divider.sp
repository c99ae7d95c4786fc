hokdroop model: x at the end of evaluation in conversion and calibration at three ratio trims

.include header.spice
.include cells.spice
.include parameters.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/divider.spice

* State j lasts one cycle and follows a rising edge by 0.2 ns, as the calibration logic's outputs
* do; x is reset every cycle, so a state needs no more. Trims 0, 32 and 63 take five states each: conversion at 1.40 and 1.96 V, then calibration
* with the reference on 12 units, on 16 units, and on 14 units with the half-step capacitor.
.param period={1/fclk}
.func ts(j) {(4.5 + j)*period + 0.2n}
.param t_stop={(4.5 + 15)*period + 1n}
.csparam clock_period={period}
.csparam t_stop={t_stop}

vdda_source vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
xdecouple vdda 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100
vref_source vref_source 0 {vref}
rref vref_source vref 20
vrail_source vrail_source 0 pwl(0 1.40 {ts(1)} 1.40 {ts(1)+100p} 1.96 {ts(5)} 1.96 {ts(5)+100p} 1.40
+ {ts(6)} 1.40 {ts(6)+100p} 1.96 {ts(10)} 1.96 {ts(10)+100p} 1.40 {ts(11)} 1.40 {ts(11)+100p} 1.96)
rrail vrail_source vrail 5

vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
venable enable_source 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd})
renable enable_source enable 50

* group selections and trim bits
vmcal mcal 0 pwl(0 0 {ts(2)} 0 {ts(2)+100p} {vdd} {ts(5)} {vdd} {ts(5)+100p} 0
+ {ts(7)} 0 {ts(7)+100p} {vdd} {ts(10)} {vdd} {ts(10)+100p} 0
+ {ts(12)} 0 {ts(12)+100p} {vdd})
vmb mb 0 pwl(0 0 {ts(3)} 0 {ts(3)+100p} {vdd} {ts(5)} {vdd} {ts(5)+100p} 0
+ {ts(8)} 0 {ts(8)+100p} {vdd} {ts(10)} {vdd} {ts(10)+100p} 0
+ {ts(13)} 0 {ts(13)+100p} {vdd})
vmc mc 0 pwl(0 0 {ts(3)} 0 {ts(3)+100p} {vdd} {ts(4)} {vdd} {ts(4)+100p} 0
+ {ts(8)} 0 {ts(8)+100p} {vdd} {ts(9)} {vdd} {ts(9)+100p} 0
+ {ts(13)} 0 {ts(13)+100p} {vdd} {ts(14)} {vdd} {ts(14)+100p} 0)
vmq mq 0 pwl(0 0 {ts(4)} 0 {ts(4)+100p} {vdd} {ts(5)} {vdd} {ts(5)+100p} 0
+ {ts(9)} 0 {ts(9)+100p} {vdd} {ts(10)} {vdd} {ts(10)+100p} 0
+ {ts(14)} 0 {ts(14)+100p} {vdd})
vlower lower 0 pwl(0 0 {ts(10)} 0 {ts(10)+100p} {vdd})
vupper upper 0 pwl(0 0 {ts(5)} 0 {ts(5)+100p} {vdd})
vlow low 0 0
vhigh high 0 {vdd}

* rail trim 16 and span code 1, as the other benches hold them
xphases vdda 0 clk enable mcal mcal mb mc mq low low
+ lower lower lower lower lower upper low low low low high high low
+ ckcap ckcal rstn sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5
+ ren rhold rdummy rsink r0 r1 r2 r3 r4 span0 span1 span0_b span1_b phases

xdivider vdda 0 vrail vref x sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 divider

* the comparator array as the divider's load, on a comparator rail at code 16
vcmp_source vcmp_source 0 {1.2 + 0.4*16/31}
rcmp vcmp_source vcmp 1
xarray vcmp 0 x span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array
* capture flip-flops as their pin loads, 1.68 fF on each d pin and 1.79 fF on each clock pin
* (liberty, tt), since their kickback reaches x only through the comparators' second stages
cd1 c1 0 1.68f
cd2 c2 0 1.68f
cd3 c3 0 1.68f
cd4 c4 0 1.68f
cd5 c5 0 1.68f
cd6 c6 0 1.68f
cd7 c7 0 1.68f
cd8 c8 0 1.68f
cd9 c9 0 1.68f
cd10 c10 0 1.68f
cd11 c11 0 1.68f
cd12 c12 0 1.68f
cd13 c13 0 1.68f
cd14 c14 0 1.68f
cd15 c15 0 1.68f
cclock ckcap 0 26.9f

.control
set num_threads=1
save v(x)
tran 100p $&t_stop

* x over the last 0.5 ns before the rising edge that ends each state
let state = 0
foreach name rail_t0_v140 rail_t0_v196 low_t0 high_t0 middle_t0 rail_t32_v140 rail_t32_v196 low_t32 high_t32 middle_t32 rail_t63_v140 rail_t63_v196 low_t63 high_t63 middle_t63
  let edge = (5.5 + state)*clock_period
  let from = edge - 0.6n
  let to = edge - 0.1n
  meas tran level avg v(x) from=$&from to=$&to
  let value = level
  echo "x_$name = $&value"
  let state = state + 1
end
.endc
.end
