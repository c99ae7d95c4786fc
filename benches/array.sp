* comparator array thresholds from DC sweeps, comparator rail from the bench

.csparam divider_ratio=0.4

* supplies; the comparator rail at the trim's code 16 level through the bench's own impedance
vdda vdda 0 {vdd}
vrail rail_source 0 1.4
rrail rail_source vcmp 2
xdecouple vcmp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=50

* shared node on 25 divider units, driven like the rail
vx x_source 0 0.672
rx x_source x 5
xdivider x 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=25

* span code 1 through kit cells
vspan0 span0_source 0 {vdd}
vspan1 span1_source 0 0
xspan0 span0_source 0 0 vdda vdda span0 sky130_fd_sc_hd__buf_1
xspan1 span1_source 0 0 vdda vdda span1 sky130_fd_sc_hd__buf_1
xspan0_b span0_source 0 0 vdda vdda span0_b sky130_fd_sc_hd__inv_1
xspan1_b span1_source 0 0 vdda vdda span1_b sky130_fd_sc_hd__inv_1

xarray vcmp 0 x span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array

* capture flip-flop inputs and the route to them
xcapture1 0 c1 0 0 vdda vdda q1 sky130_fd_sc_hd__dfxtp_1
xcapture2 0 c2 0 0 vdda vdda q2 sky130_fd_sc_hd__dfxtp_1
xcapture3 0 c3 0 0 vdda vdda q3 sky130_fd_sc_hd__dfxtp_1
xcapture4 0 c4 0 0 vdda vdda q4 sky130_fd_sc_hd__dfxtp_1
xcapture5 0 c5 0 0 vdda vdda q5 sky130_fd_sc_hd__dfxtp_1
xcapture6 0 c6 0 0 vdda vdda q6 sky130_fd_sc_hd__dfxtp_1
xcapture7 0 c7 0 0 vdda vdda q7 sky130_fd_sc_hd__dfxtp_1
xcapture8 0 c8 0 0 vdda vdda q8 sky130_fd_sc_hd__dfxtp_1
xcapture9 0 c9 0 0 vdda vdda q9 sky130_fd_sc_hd__dfxtp_1
xcapture10 0 c10 0 0 vdda vdda q10 sky130_fd_sc_hd__dfxtp_1
xcapture11 0 c11 0 0 vdda vdda q11 sky130_fd_sc_hd__dfxtp_1
xcapture12 0 c12 0 0 vdda vdda q12 sky130_fd_sc_hd__dfxtp_1
xcapture13 0 c13 0 0 vdda vdda q13 sky130_fd_sc_hd__dfxtp_1
xcapture14 0 c14 0 0 vdda vdda q14 sky130_fd_sc_hd__dfxtp_1
xcapture15 0 c15 0 0 vdda vdda q15 sky130_fd_sc_hd__dfxtp_1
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

.control
set num_threads=1
option noinit
* a 1 Tohm shunt on every node steadies the nodes that off span switches leave floating
option rshunt=1e12
* Under HSPICE compatibility every DC point starts from scratch; dropping the flag after the netlist
* is read, and sourcing an empty file so that ngspice takes it, lets each point start from the last.
unset ngbehavior
source benches/compatibility.cmd
save v(vcmp) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
+ v(c14) v(c15)

setplot const
let coarse = vector(15)
let xthr = vector(15)

* each threshold on a coarse sweep, then on a short fine sweep around it
dc vx 0.5 0.9 4m
let half = v(vcmp)/2
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas dc coarse{$index} when v(c{$index})=half rise=1
  let const.coarse[{$index}-1] = coarse{$index}
end
destroy all
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let low = coarse[{$index}-1] - 2m
  let high = coarse[{$index}-1] + 2m
  dc vx $&low $&high 0.5m
  let half = v(vcmp)/2
  meas dc xthr{$index} when v(c{$index})=half rise=1
  let const.xthr[{$index}-1] = xthr{$index}
  let value = xthr{$index}/divider_ratio
  echo "thr{$index} = $&value"
  destroy all
end

* A reversed pair gives a step of zero or less, so its DNL is -1 or below.
let rail = xthr/divider_ratio
let lsb = (rail[14] - rail[0])/14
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
.endc
.end
