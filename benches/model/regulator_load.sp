hokdroop model: the array's supply current at rail codes 0 and 31, x held at mid-scale

.include header.spice
.include cells.spice
.include parameters.spice
.include $ROOT/spice/regulator.spice
.csparam supply={vdd}

vdda vdda 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source vref 20

vclock clock_source 0 0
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
vr4 r4_source 0 0
xr0 r0_source 0 0 vdda vdda r0 sky130_fd_sc_hd__buf_2
xr1 r1_source 0 0 vdda vdda r1 sky130_fd_sc_hd__buf_2
xr2 r2_source 0 0 vdda vdda r2 sky130_fd_sc_hd__buf_2
xr3 r3_source 0 0 vdda vdda r3 sky130_fd_sc_hd__buf_2
xr4 r4_source 0 0 vdda vdda r4 sky130_fd_sc_hd__buf_2

xregulator vdda 0 vref en ph ps sink r0 r1 r2 r3 r4 vcmp feedback feedback regulator
varray_probe vcmp vcmp_array 0

* x held at mid-scale, span code 1
vx x_source 0 0.672
rx x_source x 5
vspan0 span0_source 0 {vdd}
vspan1 span1_source 0 0
xspan0 span0_source 0 0 vdda vdda span0 sky130_fd_sc_hd__buf_1
xspan1 span1_source 0 0 vdda vdda span1 sky130_fd_sc_hd__buf_1
xspan0_b span0_source 0 0 vdda vdda span0_b sky130_fd_sc_hd__inv_1
xspan1_b span1_source 0 0 vdda vdda span1_b sky130_fd_sc_hd__inv_1
xarray vcmp_array 0 x span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array

.control
set num_threads=1
option rshunt=1e12
op
let value = v(vcmp)/i(varray_probe)
echo "array_load_n0 = $&value"
destroy all
foreach bit 0 1 2 3 4
  alter @vr{$bit}[dc] = $&supply
end
op
let value = v(vcmp)/i(varray_probe)
echo "array_load_n31 = $&value"
.endc
.end
