hokdroop divider: calibration against conversion charge at one level, and device ratings at a 1.96 V rail

.include $ROOT/spice/phases.spice
.include $ROOT/spice/divider.spice

.param period={1/fclk}
.param code16={1.2 + 0.4*16/31}
.csparam supply_volts={vdd}
.csparam clock_period={period}

* Each state follows a rising edge (period/2 and every period after it) by 0.2 ns, as the
* calibration logic's outputs do:
* power-down, conversion and calibration at a 1.96 V rail, then conversion at 1.68 V and
* calibration with the reference on 14 units, which stands for the same rail, then power-down.
.param t_enable={2*period}
.param t_calibrate={8.5*period+0.2n}
.param t_level={13.5*period+0.2n}
.param t_compare={19.5*period+0.2n}
.param t_sleep={25.5*period+0.2n}
.param t_stop={29*period}
.csparam t_stop={t_stop}
.csparam t_conversion_end={19.5*period}
.csparam t_calibration_end={25.5*period}

* supplies through their source impedances
vdda_source vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
xdecouple vdda 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100
vref_source vref_source 0 {vref}
rref vref_source vref 20
vrail_source vrail_source 0 pwl(0 1.96 {t_level} 1.96 {t_level+100p} 1.68 {t_sleep} 1.68 {t_sleep+100p} 1.96)
rrail vrail_source vrail 5

* clock and enable through 50 ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd} {t_sleep} {vdd} {t_sleep+100p} 0)
renable enable_source enable 50

* logic levels as the calibration logic holds them: offset trim 29, rail trim 16, span code 1
vmode mode 0 pwl(0 0 {t_calibrate} 0 {t_calibrate+100p} {vdd} {t_level} {vdd} {t_level+100p} 0
+ {t_compare} 0 {t_compare+100p} {vdd} {t_sleep} {vdd} {t_sleep+100p} 0)
vlow low 0 0
vhigh high 0 {vdd}

xphases vdda 0 clk enable mode mode mode low low low low
+ high low high high high low low low low low high high low
+ ckcap ckcal rstn sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5
+ ren rhold rdummy rsink r0 r1 r2 r3 r4 span0 span1 span0_b span1_b phases

xdivider vdda 0 vrail vref x sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 divider

* the comparator array as the divider's load, on a comparator rail at code 16
vcmp_source vcmp_source 0 {code16}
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
save v(x) v(vrail) v(vref) v(vdda) v(sr) v(rf) v(pb)
+ v(xdivider.xrail.grail) v(xdivider.xrail.gref) v(xdivider.xrail.feed)
+ v(xdivider.xrail.bt) v(xdivider.xrail.mid)
tran 20p $&t_stop

* x at the end of the evaluation, conversion at 1.68 V against the reference on 14 units
let from = t_conversion_end - 0.6n
let to = t_conversion_end - 0.1n
meas tran x_conversion avg v(x) from=$&from to=$&to
let from = t_calibration_end - 0.6n
let to = t_calibration_end - 0.1n
meas tran x_calibration avg v(x) from=$&from to=$&to
let x_conversion_v = x_conversion
let mode_difference_lsb = (x_calibration - x_conversion)/0.014
print x_conversion_v mode_difference_lsb

* largest voltage across any terminal pair of every device in the rail group, over every state
let grail = v(xdivider.xrail.grail)
let gref = v(xdivider.xrail.gref)
let feed = v(xdivider.xrail.feed)
let bt = v(xdivider.xrail.bt)
let mid = v(xdivider.xrail.mid)
let ground = 0*v(x)

* 1.8 V devices, held to their rating
let rating_worst_v = 0
let rating_minp_v = 0
foreach pair gref-rf gref-vdda rf-vdda
  let across = vecmax(abs($pair))
  if across > rating_minp_v
    let rating_minp_v = across
  end
end
if rating_minp_v > rating_worst_v
  let rating_worst_v = rating_minp_v
end
let rating_minn_v = 0
foreach pair gref-rf gref-ground rf-ground
  let across = vecmax(abs($pair))
  if across > rating_minn_v
    let rating_minn_v = across
  end
end
if rating_minn_v > rating_worst_v
  let rating_worst_v = rating_minn_v
end
let rating_mref_v = 0
foreach pair feed-gref feed-vref feed-vdda gref-vref gref-vdda vref-vdda
  let across = vecmax(abs($pair))
  if across > rating_mref_v
    let rating_mref_v = across
  end
end
if rating_mref_v > rating_worst_v
  let rating_worst_v = rating_mref_v
end
let rating_mcas_v = 0
foreach pair bt-vdda bt-mid vdda-mid
  let across = vecmax(abs($pair))
  if across > rating_mcas_v
    let rating_mcas_v = across
  end
end
if rating_mcas_v > rating_worst_v
  let rating_worst_v = rating_mcas_v
end
let rating_mbot_v = 0
foreach pair mid-pb mid-ground pb-ground
  let across = vecmax(abs($pair))
  if across > rating_mbot_v
    let rating_mbot_v = across
  end
end
if rating_mbot_v > rating_worst_v
  let rating_worst_v = rating_mbot_v
end

* thick-oxide devices, which carry the rail
let rating_thick_v = 0
let rating_mdrp_v = 0
foreach pair grail-sr grail-vrail sr-vrail
  let across = vecmax(abs($pair))
  if across > rating_mdrp_v
    let rating_mdrp_v = across
  end
end
if rating_mdrp_v > rating_thick_v
  let rating_thick_v = rating_mdrp_v
end
let rating_mdrn_v = 0
foreach pair grail-sr grail-ground sr-ground
  let across = vecmax(abs($pair))
  if across > rating_mdrn_v
    let rating_mdrn_v = across
  end
end
if rating_mdrn_v > rating_thick_v
  let rating_thick_v = rating_mdrn_v
end
let rating_mrail_v = 0
foreach pair bt-grail bt-vrail grail-vrail
  let across = vecmax(abs($pair))
  if across > rating_mrail_v
    let rating_mrail_v = across
  end
end
if rating_mrail_v > rating_thick_v
  let rating_thick_v = rating_mrail_v
end
let rating_mnat_v = 0
foreach pair bt-vdda bt-feed bt-ground vdda-feed vdda-ground feed-ground
  let across = vecmax(abs($pair))
  if across > rating_mnat_v
    let rating_mnat_v = across
  end
end
if rating_mnat_v > rating_thick_v
  let rating_thick_v = rating_mnat_v
end
print rating_minp_v rating_minn_v rating_mref_v rating_mcas_v rating_mbot_v rating_mdrp_v rating_mdrn_v rating_mrail_v rating_mnat_v
print rating_worst_v rating_thick_v
.endc
.end
