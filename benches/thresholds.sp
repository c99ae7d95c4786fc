* comparator array thresholds, decision time and input charge

.include $ROOT/spice/regulator.spice

.param period={1/fclk}
.csparam supply_volts={vdd}
.csparam divider_ratio=0.4
.csparam clock_period={period}
.csparam mismatch_run={MC_MM_SWITCH}
.csparam overdrive=7m

* supplies and reference
vdda vdda 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source vref 20

* clock, enable, trim code and sink through kit cells
vclock clock_source 0 dc 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclock clock_source 0 0 vdda vdda clock sky130_fd_sc_hd__buf_2
venable enable_source 0 {vdd}
xenable enable_source 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
xsample clock en 0 0 vdda vdda ps sky130_fd_sc_hd__and2_1
xshare clock en 0 0 vdda vdda ph sky130_fd_sc_hd__nand2_1
vlow low_source 0 0
xsink low_source 0 0 vdda vdda sink sky130_fd_sc_hd__buf_2
vr0 r0_source 0 0
vr1 r1_source 0 0
vr2 r2_source 0 0
vr3 r3_source 0 0
vr4 r4_source 0 {vdd}
xr0 r0_source 0 0 vdda vdda r0 sky130_fd_sc_hd__buf_2
xr1 r1_source 0 0 vdda vdda r1 sky130_fd_sc_hd__buf_2
xr2 r2_source 0 0 vdda vdda r2 sky130_fd_sc_hd__buf_2
xr3 r3_source 0 0 vdda vdda r3 sky130_fd_sc_hd__buf_2
xr4 r4_source 0 0 vdda vdda r4 sky130_fd_sc_hd__buf_2

xregulator vdda 0 vref en ph ps sink r0 r1 r2 r3 r4 vcmp feedback feedback regulator

* divider stand-in, the shared node on 25 units driven like the rail
vx x_source 0 dc 0 pulse(0.672 0 0 100p 100p {period/2+0.45n} {period})
rx x_source x 5
xdivider x 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=25

* the probes carry the array's own input and supply currents
vx_probe x x_array 0
* span code, 1 unless a sweep below changes it
vspan0 span0_source 0 {vdd}
vspan1 span1_source 0 0
xspan0 span0_source 0 0 vdda vdda span0 sky130_fd_sc_hd__buf_1
xspan1 span1_source 0 0 vdda vdda span1 sky130_fd_sc_hd__buf_1
xspan0_b span0_source 0 0 vdda vdda span0_b sky130_fd_sc_hd__inv_1
xspan1_b span1_source 0 0 vdda vdda span1_b sky130_fd_sc_hd__inv_1
xarray vcmp array_ground x_array span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array
varray array_ground 0 0

* wire estimates to the capture flip-flops
c1_wire c1 0 5f
c2_wire c2 0 5f
c3_wire c3 0 5f
c4_wire c4 0 5f
c5_wire c5 0 5f
c6_wire c6 0 5f
c7_wire c7 0 5f
c8_wire c8 0 5f
c9_wire c9 0 5f
c10_wire c10 0 5f
c11_wire c11 0 5f
c12_wire c12 0 5f
c13_wire c13 0 5f
c14_wire c14 0 5f
c15_wire c15 0 5f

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
option noinit
* a 1 Tohm shunt on every node steadies the nodes that off span switches leave floating
option rshunt=1e12
* In HSPICE compatibility ngspice solves every DC sweep point from scratch, about 130 iterations
* a point here. The flag is dropped once the netlist is read, and an empty command file is sourced
* because ngspice takes its compatibility flags afresh only when it reads a file. Each point then
* starts from the one before, which leaves the thresholds unchanged at a third of the time.
unset ngbehavior
source benches/compatibility.cmd
save v(vcmp) v(x_source) i(vx_probe) i(varray) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
+ v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
+ v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Results that outlive an analysis are kept in the constants plot.
setplot const
let xthr = vector(15)
let lsb = 0
let level = 0
let td_max = 0
let low_peak_v = 0
let capture_errors = 0

* Every threshold comes from one slow ramp of x over the whole array, with the clock held low as in
* a DC sweep. The time step is held to 0.5 mV of x, and at 10 mV/us the comparators trail the ramp by
* about 0.05 mV, so each threshold is as precise as on a 0.5 mV DC grid at less than half the cost.
let ramp_time = 40u
let ramp_step = ramp_time/800
alter @vclock[pulse] = [ 0 0 0 100p 100p 1 2 ]
alter @vx[pulse] = [ 0.5 0.9 0 $&ramp_time 100p 1 2 ]
tran $&ramp_step $&ramp_time 0 $&ramp_step
let half = v(vcmp)/2
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran xthr{$index} find v(x_source) when v(c{$index})=half rise=1
  let const.xthr[{$index}-1] = xthr{$index}
  let value = xthr{$index}/divider_ratio
  echo "thr{$index} = $&value"
  if $index eq 8
    meas tran rail_at_middle find v(vcmp) when v(c8)=half rise=1
    echo "vcmp_v = $&rail_at_middle"
  end
end
destroy all

* A reversed pair gives a step of zero or less, so its DNL is -1 or below, and a reversed
* span fails the row as well.
let rail = xthr/divider_ratio
let const.lsb = (rail[14] - rail[0])/14
let lsb_mv = lsb*1e3
echo "lsb_mv = $&lsb_mv"
let dnl_max_lsb = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let dnl = (rail[{$step}+1] - rail[{$step}])/lsb - 1
  if abs(dnl) > dnl_max_lsb
    let dnl_max_lsb = abs(dnl)
  end
end
if lsb <= 0
  let dnl_max_lsb = 15
end
echo "dnl_max_lsb = $&dnl_max_lsb"

* A mismatch sample serves the DNL and the threshold spread, so it stops after the sweeps.
if mismatch_run > 0
  quit
end

* Each decision run steps x to half a nominal LSB (7 mV at x) either side of a threshold. It
* starts from the DC state at its level, so that the regulator carries the load it had in the
* sweep, holds x at ground for 1 ns and releases it with the clock low. Captures are judged
* for every comparator at least that far from the level.
let release = 1n
let capture = release + 3.55n
let stop = release + 5n
alter @vclock[pulse] = [ 0 $&supply_volts $&capture 100p 100p 1u 2u ]
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach side 1 -1
    let const.level = xthr[{$index}-1] + $side*overdrive
    alter @vx[pulse] = [ $&level 0 0 100p 100p 0.9n 1u ]
    tran 50p $&stop
    let half = v(vcmp)/2
    if $side > 0
      meas tran decided when v(c{$index})=half rise=1 from=$&release
      let value = (decided - release)*1e9
      echo "td{$index} = $&value"
      if value > td_max
        let const.td_max = value
      end
    else
      meas tran peak max v(c{$index}) from=$&release to=$&stop
      if peak > low_peak_v
        let const.low_peak_v = peak
      end
    end
    foreach other 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran captured{$other} find v(q{$other}) at=$&stop
      let high = captured{$other} gt supply_volts/2
      let expected = xthr[{$other}-1] lt level
      let distance = abs(xthr[{$other}-1] - level)
      if (high ne expected) and (distance ge 0.99*overdrive)
        let const.capture_errors = capture_errors + 1
      end
    end
    destroy all
  end
end
echo "td_max = $&td_max"
echo "low_peak_v = $&low_peak_v"
echo "capture_errors = $&capture_errors"

* input charge on a slow ramp of x, clock held in the share phase
alter @vclock[pulse] = [ 0 0 0 100p 100p 1u 2u ]
alter @vx[pulse] = [ 0 0.8 0 160n 100p 1u 2u ]
tran 100p 160n
let charge = integ(i(vx_probe))*1e12
foreach tenth 1 2 3 4 5 6 7 8
  let moment = $tenth*20n
  meas tran charge{$tenth} find charge at=$&moment
  let value = charge{$tenth}
  echo "charge{$tenth}00mv_pc = $&value"
end
meas tran charge_low find charge at=112n
meas tran charge_high find charge at=156n
let ceff_pf = (charge_high - charge_low)/0.22
echo "ceff_pf = $&ceff_pf"
destroy all

* supply power over running cycles, x at ground while sampled and mid-scale while shared
let width = clock_period/2 - 100p
let reset_width = clock_period/2 + 0.45n - 100p
alter @vclock[pulse] = [ 0 $&supply_volts 0 100p 100p $&width $&clock_period ]
alter @vx[pulse] = [ 0.672 0 0 100p 100p $&reset_width $&clock_period ]
let start = clock_period
let stop = 3*clock_period
tran 20p $&stop
meas tran rail_average avg v(vcmp) from=$&start to=$&stop
meas tran array_current avg i(varray) from=$&start to=$&stop
let power_mw = array_current*rail_average*1e3
echo "power_mw = $&power_mw"

* Span sweeps of comparators 1 and 15 at rail codes 3 and 28, nominal code first. Each
* threshold is sought on a 1 mV grid in a window predicted from the sweeps before it, which
* moves by 10 mV until the output crosses inside it. Code 2 sets the scale of the shifts
* predicted for codes 3 and 0.
setplot const
compose span0_levels values 0 1 0 1
compose span1_levels values 0 0 1 1
compose span_shift values -25m 0 20m 35m
compose rail_codes values 3 28
compose bits_low values 1 1 0 0 0
compose bits_high values 0 0 1 1 1
let nominal_low = vector(2)
let nominal_high = vector(2)
let scale_low = vector(2)
let scale_high = vector(2)
let end_low = vector(2)
let end_high = vector(2)
let rail_low = vector(2)
let rail_high = vector(2)
let center = 0
let tries = 0
let target_ratio = 1.925/1.435
foreach span 1 2 3 0
  let level = span0_levels[$span]*supply_volts
  alter @vspan0[dc] = $&level
  let level = span1_levels[$span]*supply_volts
  alter @vspan1[dc] = $&level
  foreach which 0 1
    foreach bit 0 1 2 3 4
      if $which eq 0
        let level = bits_low[$bit]*supply_volts
      else
        let level = bits_high[$bit]*supply_volts
      end
      alter @vr{$bit}[dc] = $&level
    end
    foreach index 1 15
      if $span eq 1
        let sense = 0.21 + 0.35*({$index} gt 8)
        let const.center = xthr[{$index}-1] + sense*0.4*(rail_codes[$which] - 16)/31
      else
        if $index eq 1
          let const.center = nominal_low[$which] + span_shift[$span]*scale_low[$which]
        else
          let const.center = nominal_high[$which] - span_shift[$span]*scale_high[$which]
        end
      end
      let const.tries = 0
      while tries < 10
        let low = center - 6m
        let high = center + 6m
        dc vx $&low $&high 1m
        let half = v(vcmp)/2
        let above = v(c{$index}) gt half
        let count = mean(above)*length(above)
        if count < 0.5
          let const.center = center + 10m
          let const.tries = tries + 1
        else
          if above[0] > 0.5
            let const.center = center - 10m
            let const.tries = tries + 1
          else
            meas dc fine when v(c{$index})=half rise=1
            let rail_here = mean(v(vcmp))
            if $index eq 1
              let const.end_low[$which] = fine
              let const.rail_low[$which] = rail_here
            else
              let const.end_high[$which] = fine
              let const.rail_high[$which] = rail_here
            end
            let const.tries = 99
          end
        end
        destroy all
      end
    end
    if $span eq 1
      let const.nominal_low[$which] = end_low[$which]
      let const.nominal_high[$which] = end_high[$which]
      let const.scale_low[$which] = 1
      let const.scale_high[$which] = 1
    end
    if $span eq 2
      let const.scale_low[$which] = (end_low[$which] - nominal_low[$which])/span_shift[2]
      let const.scale_high[$which] = (nominal_high[$which] - end_high[$which])/span_shift[2]
    end
  end
  let ratio_low = end_high[0]/end_low[0]
  let ratio_high = end_high[1]/end_low[1]
  let value = 3 + (target_ratio - ratio_low)*25/(ratio_high - ratio_low)
  echo "span{$span}_rail_code = $&value"
  let value = (ln(ratio_high) - ln(ratio_low))/25*1e3
  echo "span{$span}_slope_permille = $&value"
  if $span eq 1
    let value = (end_low[1] - end_low[0])/(rail_low[1] - rail_low[0])
    echo "vcmp_sensitivity1 = $&value"
    let value = (end_high[1] - end_high[0])/(rail_high[1] - rail_high[0])
    echo "vcmp_sensitivity15 = $&value"
  end
end
.endc
