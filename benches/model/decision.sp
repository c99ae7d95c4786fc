hokdroop model: overdrive that comparators 1, 8 and 15 need to be captured within one evaluation

.include header.spice
.include cells.spice
.include parameters.spice
.csparam supply={vdd}

* as in the thresholds bench: x held at ground for 1 ns, released to its level with the clock low,
* captured 3.55 ns later
vdda vdda 0 {vdd}
vcmp_source vcmp_source 0 1.40
rcmp vcmp_source vcmp 1
vx x_source 0 dc 0.6 pulse(0.6 0 0 100p 100p 0.9n 1u)
rx x_source x 5
xdivider x 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=25
vclock clock_source 0 0
xclock clock_source 0 0 vdda vdda clock sky130_fd_sc_hd__buf_2

vspan0 span0_source 0 {vdd}
vspan1 span1_source 0 0
xspan0 span0_source 0 0 vdda vdda span0 sky130_fd_sc_hd__buf_1
xspan1 span1_source 0 0 vdda vdda span1 sky130_fd_sc_hd__buf_1
xspan0_b span0_source 0 0 vdda vdda span0_b sky130_fd_sc_hd__inv_1
xspan1_b span1_source 0 0 vdda vdda span1_b sky130_fd_sc_hd__inv_1
xarray vcmp 0 x span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array
c1_wire c1 0 5f
c8_wire c8 0 5f
c15_wire c15 0 5f
xcapture1 clock c1 0 0 vdda vdda q1 sky130_fd_sc_hd__dfxtp_1
xcapture8 clock c8 0 0 vdda vdda q8 sky130_fd_sc_hd__dfxtp_1
xcapture15 clock c15 0 0 vdda vdda q15 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
option rshunt=1e12
* each DC point starts from the one before (see benches/thresholds.sp)
unset ngbehavior
source compatibility.cmd
setplot const
let trip = 0
let low = 0
let high = 0
let level = 0
let release = 1n
let capture = release + 3.55n
let stop = release + 5n

* the trip point from DC sweeps, then a bisection on the overdrive
foreach index 1 8 15
  alter @vclock[dc] = 0
  dc vx 0.45 0.95 4m
  meas dc coarse when v(c{$index})=v(vcmp)/2 rise=1
  let const.low = coarse - 4m
  let const.high = coarse + 4m
  destroy all
  dc vx $&const.low $&const.high 0.2m
  meas dc fine when v(c{$index})=v(vcmp)/2 rise=1
  let const.trip = fine
  destroy all
  alter @vclock[pulse] = [ 0 $&supply $&capture 100p 100p 1u 2u ]
  let const.low = 0
  let const.high = 16m
  foreach step 1 2 3 4 5 6 7
    let const.level = trip + (low + high)/2
    alter @vx[pulse] = [ $&const.level 0 0 100p 100p 0.9n 1u ]
    tran 50p $&stop
    meas tran captured find v(q{$index}) at=$&stop
    if captured > supply/2
      let const.high = (low + high)/2
    else
      let const.low = (low + high)/2
    end
    destroy all
  end
  let value = (low + high)/2
  echo "decision_offset_k{$index} = $&value"
end
.endc
.end
