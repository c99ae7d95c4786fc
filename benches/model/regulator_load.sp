hokdroop model: the array's mean supply current while converting at mid-scale, at rail codes 0 and 31

.include header.spice
.include cells.spice
.include parameters.spice

* x is reset for the first 1.5 ns of each cycle and shares at the centre of code 8 for the rest
.param period={1/fclk}
.csparam clock_period={period}
.csparam supply={vdd}
.csparam rail_top={1.2 + 0.4}

vdda vdda 0 {vdd}
vcmp_source vcmp_source 0 1.2
rcmp vcmp_source vcmp 1
varray_probe vcmp vcmp_array 0

vx x_source 0 pulse(0 {0.4*1.6975} 1.5n 100p 100p {period-1.7n} {period})
rx x_source x 5
xdivider x 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=25

vspan0 span0_source 0 {vdd}
vspan1 span1_source 0 0
xspan0 span0_source 0 0 vdda vdda span0 sky130_fd_sc_hd__buf_1
xspan1 span1_source 0 0 vdda vdda span1 sky130_fd_sc_hd__buf_1
xspan0_b span0_source 0 0 vdda vdda span0_b sky130_fd_sc_hd__inv_1
xspan1_b span1_source 0 0 vdda vdda span1_b sky130_fd_sc_hd__inv_1
xarray vcmp_array 0 x span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array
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
option rshunt=1e12
let stop = 3*clock_period
let from = clock_period
foreach code 0 31
  if $code eq 31
    alter @vcmp_source[dc] = $&rail_top
  end
  tran 50p $&stop
  meas tran current avg i(varray_probe) from=$&from to=$&stop
  meas tran level avg v(vcmp) from=$&from to=$&stop
  let value = level/current
  echo "array_load_n$code = $&value"
  destroy all
end
.endc
.end
