* comparator-rail regulator testbench: loop gain and start-up

.include $ROOT/spice/regulator.spice

.param period={1/fclk}
.csparam supply_volts={vdd}
.csparam half_supply={vdd/2}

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
venable enable_source 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd} 1u {vdd})
xenable enable_source 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
vhold hold_source 0 dc {vdd} pulse(0 {vdd} 0.95n 100p 100p 1.1n {period})
xhold hold_source 0 0 vdda vdda ph sky130_fd_sc_hd__buf_2
xdummy hold_source 0 0 vdda vdda ps sky130_fd_sc_hd__buf_2
vsink sink_source 0 0
xsink sink_source 0 0 vdda vdda sink sky130_fd_sc_hd__buf_2
vr0 r0_source 0 0
vr1 r1_source 0 0
vr2 r2_source 0 0
vr3 r3_source 0 0
vr4 r4_source 0 0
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

save v(vcmp) v(tap) i(vloop) v(en)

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

* Start-up at codes 16, 31 and 0, each from power-down. Code 16's final value is averaged over the
* 40 ns before the long testbench moves the rail at 384 ns, so that both benches read one start-up.
* A 1 ns step limit moves each start-up by less than 0.05 ns from a 100 ps one, at four fifths of the
* cost, since the edges of the hold and x pulses set most of the time steps.
set startup_worst = 0
set out_of_band = 0
foreach code 16 31 0
  foreach weight 0 1 2 3 4
    let bit = supply_volts*(floor($code/2^$weight) - 2*floor($code/2^($weight + 1)))
    alter vr{$weight} dc = $&bit
  end
  set window_start = 360n
  set window_end = 400n
  if $code eq 16
    set window_start = 344n
    set window_end = 384n
  end
  tran 1n 400n
  meas tran enable_rise when v(en)=$&half_supply rise=1
  meas tran final avg v(vcmp) from=$window_start to=$window_end
  let distance = abs(v(vcmp) - final)

  * a rail that never comes within 3.5 mV of its final value leaves entered at -1
  let entered = -1
  meas tran entered when distance=3.5m cross=last from=20n to=$window_end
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
  destroy all
end
echo "startup_out_of_band = $out_of_band"
echo "startup_ns = $startup_worst"
.endc

.end
