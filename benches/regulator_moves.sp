* comparator-rail regulator testbench: rail move with the sink, ripple, power and power-down

.include $ROOT/spice/regulator.spice

.param period={1/fclk}
.param move=384n

* sink cycles for the move from code 16 to 8
.param sink_cycles=7
.csparam supply_volts={vdd}
.csparam clock_period={1/fclk}
.csparam half_supply={vdd/2}
.csparam sink_count={sink_cycles}

* supplies through 0.2 ohm with decoupling of their own, reference through its 20 ohm
vdda_source vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
xdecouple vdda 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100
vsupply supply_source 0 {vdd}
rsupply supply_source vdda_regulator 0.2
xdecouple_regulator vdda_regulator 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100
vreference reference_source 0 {vref}
rreference reference_source vref 20

* The hold switch and x follow the product's phases at tt: the plate grounds and the hold switch
* close 1.0 to 2.2 ns after each rising edge, x sits at ground from 0.6 to 2.5 ns and at its level
* for the rest of the cycle.
venable enable_source 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd} 720n {vdd} 720.1n 0)
xenable enable_source 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
vhold hold_source 0 dc {vdd} pulse(0 {vdd} 0.95n 100p 100p 1.1n {period})
xhold hold_source 0 0 vdda vdda ph sky130_fd_sc_hd__buf_2
xdummy hold_source 0 0 vdda vdda ps sky130_fd_sc_hd__buf_2
vsink sink_source 0 dc 0 pwl(0 0 {move+0.2n} 0 {move+0.3n} {vdd} {move+sink_cycles*period+0.2n} {vdd} {move+sink_cycles*period+0.3n} 0)
xsink sink_source 0 0 vdda vdda sink sky130_fd_sc_hd__buf_2
vr0 r0_source 0 dc 0 pwl(0 0 1u 0)
vr1 r1_source 0 dc 0 pwl(0 0 1u 0)
vr2 r2_source 0 dc 0 pwl(0 0 1u 0)
vr3 r3_source 0 dc 0 pwl(0 0 {move+0.2n} 0 {move+0.3n} {vdd} 1u {vdd})
vr4 r4_source 0 dc 0 pwl(0 {vdd} {move+0.2n} {vdd} {move+0.3n} 0 1u 0)
xr0 r0_source 0 0 vdda vdda r0 sky130_fd_sc_hd__buf_2
xr1 r1_source 0 0 vdda vdda r1 sky130_fd_sc_hd__buf_2
xr2 r2_source 0 0 vdda vdda r2 sky130_fd_sc_hd__buf_2
xr3 r3_source 0 0 vdda vdda r3 sky130_fd_sc_hd__buf_2
xr4 r4_source 0 0 vdda vdda r4 sky130_fd_sc_hd__buf_2

xregulator vdda_regulator 0 vref en ph ps sink r0 r1 r2 r3 r4 vcmp tap feedback regulator

* loop-gain probe at the amplifier input, idle unless the ac magnitudes are set
vloop tap feedback dc 0
iloop 0 tap dc 0

* comparator array on the divider capacitance
vx x_source 0 dc 0 pulse(0.67 0 0.55n 100p 100p 1.75n {period})
rx x_source x 10
xdivider x 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=25 m=25
* span code 1, nominal
vspan_low span_low 0 0
vspan_high span_high 0 {vdd}
xspan0 span_high 0 0 vdda vdda span0 sky130_fd_sc_hd__buf_1
xspan1 span_low 0 0 vdda vdda span1 sky130_fd_sc_hd__buf_1
xspan0_b span_high 0 0 vdda vdda span0_b sky130_fd_sc_hd__inv_1
xspan1_b span_low 0 0 vdda vdda span1_b sky130_fd_sc_hd__inv_1
xarray vcmp array_ground x span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array
varray array_ground 0 0

* Capture flip-flop inputs as their Liberty pin capacitance (1.68 fF at tt). The flip-flops run
* from vdda and load the rail only through the array's outputs.
c1_capture c1 0 1.7f
c2_capture c2 0 1.7f
c3_capture c3 0 1.7f
c4_capture c4 0 1.7f
c5_capture c5 0 1.7f
c6_capture c6 0 1.7f
c7_capture c7 0 1.7f
c8_capture c8 0 1.7f
c9_capture c9 0 1.7f
c10_capture c10 0 1.7f
c11_capture c11 0 1.7f
c12_capture c12 0 1.7f
c13_capture c13 0 1.7f
c14_capture c14 0 1.7f
c15_capture c15 0 1.7f

.control
set num_threads=1

* rail noise estimate at code 16
let bit = supply_volts
alter vr4 dc = $&bit
alter vr0 dc = 0
alter vr1 dc = 0
alter vr2 dc = 0
alter vr3 dc = 0
alter vx dc = 0.67
alter vreference ac = 1
noise v(vcmp) vreference dec 10 1k 100meg
let rail_noise_uv = onoise_total*1e6
echo "rail_noise_uv = $&rail_noise_uv"
alter vreference ac = 0

save v(vcmp) i(vsupply) i(varray) v(sink)

* The sink current is taken as the extra supply current while the loop holds the rail at code 16.
let bit = supply_volts
alter vr4 dc = $&bit
alter vr0 dc = 0
alter vr1 dc = 0
alter vr2 dc = 0
alter vr3 dc = 0
alter vx dc = 0
op
let idle = -i(vsupply)
set idle = "$&idle"
alter vsink dc = $&bit
op
let sink_ma = (-i(vsupply) - $idle)*1e3
echo "sink_ma = $&sink_ma"
alter vsink dc = 0

* start-up, move to code 8, power-down
tran 100p 1000n
meas tran ripple pp v(vcmp) from=376n to=384n
let ripple_mv = ripple*1e3
meas tran supply_average avg i(vsupply) from=344n to=384n
meas tran array_average avg i(varray) from=344n to=384n
let supply_ua = (-supply_average - array_average)*1e6
let power_mw = supply_ua*supply_volts*1e-3
meas tran sink_off when v(sink)=$&half_supply fall=1
set sink_off = "$&sink_off"
meas tran powerdown avg i(vsupply) from=960n to=1000n
let powerdown_ua = -powerdown*1e6
echo "ripple_mv = $&ripple_mv"
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
echo "powerdown_ua = $&powerdown_ua"

* settling sampled before capture edges
linearize v(vcmp)
let per_cycle = clock_period/100p
let k = 85
let final8 = 0
while k < 90
  let final8 = final8 + v(vcmp)[k*per_cycle - 1]/5
  let k = k + 1
end
let k = ceil($sink_off/clock_period)
let settled = k*clock_period
while k < 90
  if abs(v(vcmp)[k*per_cycle - 1] - final8) > 1m
    let settled = (k + 1)*clock_period
  end
  let k = k + 1
end
let settle_ns = (settled - $sink_off)*1e9
let settle_cycles = settle_ns*1e-9/clock_period
let error8_mv = (final8 - 1.2 - 0.4*8/31)*1e3
let per_code = sink_count/8
echo "sink_cycles = $&sink_count"
echo "sink_cycles_per_code = $&per_code"
echo "move_settle_ns = $&settle_ns"
echo "move_settle_cycles = $&settle_cycles"
echo "error8_mv = $&error8_mv"
.endc

.end
