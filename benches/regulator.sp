* comparator-rail regulator testbench

.include $ROOT/spice/regulator.spice

.param period={1/fclk}
.param move=384n

* sink cycles for the move from code 16 to 8
.param sink_cycles=7
.csparam supply_volts={vdd}
.csparam clock_period={1/fclk}
.csparam half_supply={vdd/2}
.csparam sink_count={sink_cycles}

* supplies and reference
vdda vdda 0 {vdd}
vsupply vdda_regulator 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source vref 20

* logic inputs through kit cells
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclock clock_source 0 0 vdda vdda clock sky130_fd_sc_hd__buf_2
venable enable_source 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd} 720n {vdd} 720.1n 0)
xenable enable_source 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
xsample clock en 0 0 vdda vdda ps sky130_fd_sc_hd__and2_1
xshare clock en 0 0 vdda vdda ph sky130_fd_sc_hd__nand2_1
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

xregulator vdda_regulator 0 vref en ph ps sink r0 r1 r2 r3 r4 vcmp regulator

* comparator array on the divider capacitance
vx x_source 0 dc 0 pulse(0 0.67 {period/2+0.45n} 100p 100p {period/2-0.25n} {period})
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

* capture flip-flops
xcapture1 clock c1 0 0 vdda vdda q1 sky130_fd_sc_hd__dfxtp_1
xcapture2 clock c2 0 0 vdda vdda q2 sky130_fd_sc_hd__dfxtp_1
xcapture3 clock c3 0 0 vdda vdda q3 sky130_fd_sc_hd__dfxtp_1
xcapture4 clock c4 0 0 vdda vdda q4 sky130_fd_sc_hd__dfxtp_1
xcapture5 clock c5 0 0 vdda vdda q5 sky130_fd_sc_hd__dfxtp_1
xcapture6 clock c6 0 0 vdda vdda q6 sky130_fd_sc_hd__dfxtp_1
xcapture7 clock c7 0 0 vdda vdda q7 sky130_fd_sc_hd__dfxtp_1
xcapture8 clock c8 0 0 vdda vdda q8 sky130_fd_sc_hd__dfxtp_1
xcapture9 clock c9 0 0 vdda vdda q9 sky130_fd_sc_hd__dfxtp_1
xcapture10 clock c10 0 0 vdda vdda q10 sky130_fd_sc_hd__dfxtp_1
xcapture11 clock c11 0 0 vdda vdda q11 sky130_fd_sc_hd__dfxtp_1
xcapture12 clock c12 0 0 vdda vdda q12 sky130_fd_sc_hd__dfxtp_1
xcapture13 clock c13 0 0 vdda vdda q13 sky130_fd_sc_hd__dfxtp_1
xcapture14 clock c14 0 0 vdda vdda q14 sky130_fd_sc_hd__dfxtp_1
xcapture15 clock c15 0 0 vdda vdda q15 sky130_fd_sc_hd__dfxtp_1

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

save v(vcmp) v(xregulator.selected) i(v.xregulator.vloop) i(vsupply) i(varray) v(en) v(sink)

* loop gain by Tian's method
set worst = 180
foreach load light heavy
  strcmp is_light $load light
  let level = 0.67
  if $is_light = 0
    let level = 0
  end
  alter vx dc = $&level
  foreach code 0 31
    let bit = supply_volts*$code/31
    alter vr0 dc = $&bit
    alter vr1 dc = $&bit
    alter vr2 dc = $&bit
    alter vr3 dc = $&bit
    alter vr4 dc = $&bit
    alter @v.xregulator.vloop[acmag] = 1
    alter @i.xregulator.iloop[acmag] = 0
    ac dec 20 10k 1g
    let v1 = v(xregulator.selected)
    let i1 = i(v.xregulator.vloop)
    set first = $curplot
    alter @v.xregulator.vloop[acmag] = 0
    alter @i.xregulator.iloop[acmag] = 1
    ac dec 20 10k 1g
    let loop_gain = -1/(1-1/(2*({$first}.i1*v(xregulator.selected) - {$first}.v1*i(v.xregulator.vloop)) + {$first}.v1 + i(v.xregulator.vloop)))
    let gain_db = db(loop_gain)
    let phase = 180*cph(loop_gain)/pi
    meas ac unity when gain_db=0 fall=1
    meas ac phase_unity find phase at=unity
    let margin = 180 + phase_unity
    let unity_mhz = unity/1e6
    echo "pm_{$load}_code{$code}_deg = $&margin"
    echo "ugf_{$load}_code{$code}_mhz = $&unity_mhz"
    if margin < $worst
      set worst = "$&margin"
    end
  end
end
echo "phase_margin_deg = $worst"
alter @v.xregulator.vloop[acmag] = 0
alter @i.xregulator.iloop[acmag] = 0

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
meas tran enable_rise when v(en)=$&half_supply rise=1
meas tran final16 avg v(vcmp) from=344n to=384n
let distance = abs(v(vcmp) - final16)
meas tran entered16 when distance=3.5m cross=last from=20n to=384n
let startup16 = (entered16 - enable_rise)*1e9
set startup16 = "$&startup16"
meas tran ripple pp v(vcmp) from=376n to=384n
let ripple_mv = ripple*1e3
let error16_mv = (final16 - 1.2 - 0.4*16/31)*1e3
meas tran supply_average avg i(vsupply) from=344n to=384n
meas tran array_average avg i(varray) from=344n to=384n
let supply_ua = (-supply_average - array_average)*1e6
let power_mw = supply_ua*supply_volts*1e-3
meas tran sink_off when v(sink)=$&half_supply fall=1
set sink_off = "$&sink_off"
meas tran powerdown avg i(vsupply) from=960n to=1000n
let powerdown_ua = -powerdown*1e6
echo "ripple_mv = $&ripple_mv"
echo "error16_mv = $&error16_mv"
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

* start-up at codes 31 and 0
alter @vsink[pwl] = [ 0 0 1u 0 ]
alter @venable[pwl] = [ 0 0 20n 0 20.1n $&supply_volts 1u $&supply_volts ]
foreach code 31 0
  let bit = supply_volts*$code/31
  alter @vr0[pwl] = [ 0 $&bit 1u $&bit ]
  alter @vr1[pwl] = [ 0 $&bit 1u $&bit ]
  alter @vr2[pwl] = [ 0 $&bit 1u $&bit ]
  alter @vr3[pwl] = [ 0 $&bit 1u $&bit ]
  alter @vr4[pwl] = [ 0 $&bit 1u $&bit ]
  tran 100p 400n
  meas tran enable_rise when v(en)=$&half_supply rise=1
  meas tran final avg v(vcmp) from=360n to=400n
  let distance = abs(v(vcmp) - final)
  meas tran entered when distance=3.5m cross=last from=20n to=400n
  let startup = (entered - enable_rise)*1e9
  let error_mv = (final - 1.2 - 0.4*$code/31)*1e3
  echo "startup{$code}_ns = $&startup"
  echo "error{$code}_mv = $&error_mv"
  if $code = 31
    set startup31 = "$&startup"
  end
end
echo "startup16_ns = $startup16"
let startup_ns = $startup16
if $startup31 > $startup16
  let startup_ns = $startup31
end
echo "startup_ns = $&startup_ns"
.endc

.end
