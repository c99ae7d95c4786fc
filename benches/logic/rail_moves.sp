hokdroop comparator rail, settling after rail moves of the calibration

* A development run, not a row of the specification. It shows how long the comparator rail takes
* to settle after each size of rail move, which the calibration's settle waits follow. The circuit
* and its drive are those of the regulator bench.

.include $ROOT/spice/regulator.spice

.param period={1/fclk}
.csparam supply_volts={vdd}
.csparam clock_period={1/fclk}

* supplies and reference
vdda vdda 0 {vdd}
vsupply vdda_regulator 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source vref 20

* logic inputs through kit cells
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclock clock_source 0 0 vdda vdda clock sky130_fd_sc_hd__buf_2
venable enable_source 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd} 2000n {vdd})
xenable enable_source 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
xsample clock en 0 0 vdda vdda ps sky130_fd_sc_hd__and2_1
xshare clock en 0 0 vdda vdda ph sky130_fd_sc_hd__nand2_1
vsink sink_source 0 dc 0 pwl(0 0 1u 0)
xsink sink_source 0 0 vdda vdda sink sky130_fd_sc_hd__buf_2
vr0 r0_source 0 dc 0 pwl(0 0 1u 0)
vr1 r1_source 0 dc 0 pwl(0 0 1u 0)
vr2 r2_source 0 dc 0 pwl(0 0 1u 0)
vr3 r3_source 0 dc 0 pwl(0 0 1u 0)
vr4 r4_source 0 dc 0 pwl(0 0 1u 0)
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
save v(vcmp) v(sink)

* from code 16 to each target on the rising edge at 384 ns, with one sink cycle a code downward
foreach target 15 14 12 8 17 20 24 31
  let high = supply_volts
  let code = $target
  let b0 = supply_volts*(floor(code/1) - 2*floor(code/2))
  let b1 = supply_volts*(floor(code/2) - 2*floor(code/4))
  let b2 = supply_volts*(floor(code/4) - 2*floor(code/8))
  let b3 = supply_volts*(floor(code/8) - 2*floor(code/16))
  let b4 = supply_volts*(floor(code/16) - 2*floor(code/32))
  alter @vr0[pwl] = [ 0 0 384.2n 0 384.3n $&b0 2u $&b0 ]
  alter @vr1[pwl] = [ 0 0 384.2n 0 384.3n $&b1 2u $&b1 ]
  alter @vr2[pwl] = [ 0 0 384.2n 0 384.3n $&b2 2u $&b2 ]
  alter @vr3[pwl] = [ 0 0 384.2n 0 384.3n $&b3 2u $&b3 ]
  alter @vr4[pwl] = [ 0 $&high 384.2n $&high 384.3n $&b4 2u $&b4 ]
  let down = 16 - code
  let sink_on = 0
  let sink_end = 384.2n
  if down > 0
    let sink_on = supply_volts
    let sink_end = 384.2n + down*clock_period
  end
  let sink_off = sink_end + 0.1n
  alter @vsink[pwl] = [ 0 0 384.2n 0 384.3n $&sink_on $&sink_end $&sink_on $&sink_off 0 2u 0 ]
  tran 100p 1000n

  * settled from the last sample, taken just before a capture edge, more than 1 or 3 mV off
  linearize v(vcmp)
  let per_cycle = clock_period/100p
  let final = 0
  let k = 115
  while k < 125
    let final = final + v(vcmp)[k*per_cycle - 1]/10
    let k = k + 1
  end
  let start = ceil(sink_end/clock_period)
  let k = start
  let settled = k
  let settled3 = k
  while k < 125
    if abs(v(vcmp)[k*per_cycle - 1] - final) > 1m
      let settled = k + 1
    end
    if abs(v(vcmp)[k*per_cycle - 1] - final) > 3m
      let settled3 = k + 1
    end
    let k = k + 1
  end
  let after_sink = settled - start
  let after_sink3 = settled3 - start
  let error_mv = (final - 1.2 - 0.4*code/31)*1e3
  echo "move_16_to_{$target}: sink_cycles $&down settle_1mv_cycles $&after_sink settle_3mv_cycles $&after_sink3 error_mv $&error_mv"
  destroy all
end
.endc

.end
