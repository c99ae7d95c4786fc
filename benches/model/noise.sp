hokdroop model: noise estimates at x, the sampler's kT/C and comparator 8 at its trip point

.include header.spice
.include cells.spice
.include parameters.spice
.csparam supply={vdd}

vdda vdda 0 {vdd}
vcmp_source vcmp_source 0 {1.2 + 0.4*16/31}
rcmp vcmp_source vcmp 1

* x reset through a resistor onto the divider's 25 units; the integrated noise is kT/C of the whole
* node whatever the resistor, so it stands for the reset switch
vx x_source 0 dc 0 ac 1
rx x_source x 5
xdivider x 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=25

vspan0 span0_source 0 {vdd}
vspan1 span1_source 0 0
xspan0 span0_source 0 0 vdda vdda span0 sky130_fd_sc_hd__buf_1
xspan1 span1_source 0 0 vdda vdda span1 sky130_fd_sc_hd__buf_1
xspan0_b span0_source 0 0 vdda vdda span0_b sky130_fd_sc_hd__inv_1
xspan1_b span1_source 0 0 vdda vdda span1_b sky130_fd_sc_hd__inv_1
xarray vcmp 0 x span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array
c8_wire c8 0 5f
vclock clock 0 0
xcapture8 clock c8 0 0 vdda vdda q8 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
option rshunt=1e12
setplot const
let gain = 0
let low = 0
let high = 0
let level = 0
* kT/C on x with x held at ground
noise v(x) vx dec 10 1 1e12
setplot noise2
let value = sqrt(onoise_total^2)
echo "noise_ktc_v = $&value"
destroy all

* comparator 8's noise at its output, referred to x through its low-frequency gain
dc vx 0.55 0.80 1m
meas dc coarse when v(c8)=v(vcmp)/2 rise=1
let const.low = coarse - 1m
let const.high = coarse + 1m
destroy all
dc vx $&const.low $&const.high 0.02m
meas dc trip when v(c8)=v(vcmp)/2 rise=1
let const.level = trip
destroy all
alter @vx[dc] = $&const.level
noise v(c8) vx dec 20 1k 100G
setplot noise1
let const.gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
setplot noise2
let value = onoise_total/const.gain
echo "noise_comparator_v = $&value"
.endc
.end
