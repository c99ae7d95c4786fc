hokdroop model: comparator rail at rail codes 0 and 31, clocked, on the array's mean load

.include header.spice
.include cells.spice
.include parameters.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/regulator.spice

* The reference hold and the dummy load switch with the clock, so the rail sits a few mV away from
* its operating point; each code runs from that point for 32 cycles, the last five averaged.
.param period={1/fclk}
.param t_stop={32.5*period}
.csparam clock_period={period}
.csparam t_stop={t_stop}
.csparam supply={vdd}

vdda_source vdda_source 0 {vdd}
rdda vdda_source vdda 0.2
xdecouple vdda 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100
vref_source vref_source 0 {vref}
rref vref_source vref 20
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
venable enable_source 0 {vdd}
renable enable_source enable 50

vlow low 0 0
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 0
vhigh high 0 {vdd}
xphases vdda 0 clk enable low low low low low low high
+ low low low low low low n0 n1 n2 n3 n4 high low
+ ckcap ckcal rstn sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5
+ ren rhold rdummy rsink r0 r1 r2 r3 r4 span0 span1 span0_b span1_b phases
xregulator vdda 0 vref ren rhold rdummy rsink r0 r1 r2 r3 r4 vcmp feedback feedback regulator

* the array's mean load at x held at mid-scale, from the operating point at each code
rload vcmp 0 {load_n0}

.control
set num_threads=1
foreach code 0 31
  if $code eq 31
    foreach bit 0 1 2 3 4
      alter @vn{$bit}[dc] = $&supply
    end
    alter rload = $&load_n31
  end
  tran 100p $&t_stop
  let from = 27.5*clock_period
  let to = 32.5*clock_period
  meas tran level avg v(vcmp) from=$&from to=$&to
  let value = level
  echo "vcmp_n$code = $&value"
  destroy all
end
.endc
.end
