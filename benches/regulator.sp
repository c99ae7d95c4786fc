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

* A start-up counts only when the rail settles within three trim codes (38.7 mV) of its code's design
* value, the margin that calibration keeps at each end of the trim for the static error of the
* low-gain loop. A rail stuck near vdda or ground misses the band by hundreds of mV.
.csparam band_mv=38.7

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
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclock clock_source 0 0 vdda vdda clock sky130_fd_sc_hd__buf_2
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

save v(vcmp) v(tap) i(vloop) i(vsupply) i(varray) v(en) v(sink)

* loop gain by Tian's method
set worst = 180
set no_crossing = 0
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
    alter @vloop[acmag] = 1
    alter @iloop[acmag] = 0
    ac dec 20 10k 1g
    let v1 = v(tap)
    let i1 = i(vloop)
    set first = $curplot
    alter @vloop[acmag] = 0
    alter @iloop[acmag] = 1
    ac dec 20 10k 1g
    let loop_gain = -1/(1-1/(2*({$first}.i1*v(tap) - {$first}.v1*i(vloop)) + {$first}.v1 + i(vloop)))
    let gain_db = db(loop_gain)
    let phase = 180*cph(loop_gain)/pi

    * A loop gain that never crosses 0 dB within the sweep has no margin to speak of, and a failed
    * meas would keep the previous case's value, so such a case is given a margin of -180 deg.
    let last = length(gain_db) - 1
    let margin = -180
    let unity_mhz = 0
    if (gain_db[0] > 0) and (gain_db[last] < 0)
      meas ac unity when gain_db=0 fall=1
      meas ac phase_unity find phase at=unity
      let margin = 180 + phase_unity
      let unity_mhz = unity/1e6
    else
      let crossings_missed = $no_crossing + 1
      set no_crossing = "$&crossings_missed"
    end
    echo "pm_{$load}_code{$code}_deg = $&margin"
    echo "ugf_{$load}_code{$code}_mhz = $&unity_mhz"
    if margin < $worst
      set worst = "$&margin"
    end
  end
end
echo "no_crossing_cases = $no_crossing"
echo "phase_margin_deg = $worst"
alter @vloop[acmag] = 0
alter @iloop[acmag] = 0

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
* a rail that never comes within 3.5 mV of its final value leaves entered16 at -1
let entered16 = -1
meas tran entered16 when distance=3.5m cross=last from=20n to=384n
let startup16 = (entered16 - enable_rise)*1e9
if entered16 < 0
  let startup16 = 1e4
end
let error16_mv = (final16 - 1.2 - 0.4*16/31)*1e3
set out_of_band = 0
if abs(error16_mv) > band_mv
  let startup16 = 1e4
  set out_of_band = 1
end
set startup16 = "$&startup16"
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
set startup_worst = $startup16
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
  let entered = -1
  meas tran entered when distance=3.5m cross=last from=20n to=400n
  let startup = (entered - enable_rise)*1e9
  if entered < 0
    let startup = 1e4
  end
  let error_mv = (final - 1.2 - 0.4*$code/31)*1e3
  if abs(error_mv) > band_mv
    let startup = 1e4
    let missed = $out_of_band + 1
    set out_of_band = "$&missed"
  end
  echo "startup{$code}_ns = $&startup"
  echo "error{$code}_mv = $&error_mv"
  if startup > $startup_worst
    set startup_worst = "$&startup"
  end
end
echo "startup16_ns = $startup16"
echo "startup_out_of_band = $out_of_band"
echo "startup_ns = $startup_worst"
.endc

.end
