* clock gate, phase generator and switch drivers

.subckt phases vdda vssa clk en mcal ma mb mc mq msink mdone
+ o0 o1 o2 o3 o4 o5 n0 n1 n2 n3 n4 s0 s1
+ ckcap ckcal rstn sr rf pb ra_b rb_b rc_b rq_b ga gb gc gq pr
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5
+ ren rhold rdummy rsink r0 r1 r2 r3 r4 span0 span1 span0_b span1_b

* clock gated by enable at the first cell
* a plain and gate, because a latch gate draws about 1.8 uA from a running clock in power-down
xgate clk en vssa vssa vdda vdda ckg sky130_fd_sc_hd__and2_1
xckbuf vdda vssa ckg ck drv_clkbuf4
xenbuf en vssa vssa vdda vdda rstn sky130_fd_sc_hd__buf_2
xrenbuf en vssa vssa vdda vdda ren sky130_fd_sc_hd__buf_2

* capture at the rising edge, before the reset pulse
xcap vdda vssa ck ckcap drv_clkbuf4

* reset pulse from each rising edge; its delay cell spreads over the corners about as
* little as the plates' discharge does, so ff keeps time to empty them and ss a long evaluation
xlong vdda vssa ck long dly_pulse
xlonginv long vssa vssa vdda vdda long_b sky130_fd_sc_hd__inv_1
xpulse ck long_b vssa vssa vdda vdda reset sky130_fd_sc_hd__and2_2

* inputs open first, then the x reset, then the plate grounds, which must have emptied the plates
* well before the x reset lets go; on the way out the grounds follow the x reset by one buffer
xdelay1 reset vssa vssa vdda vdda delay1 sky130_fd_sc_hd__buf_1
xdelay2 delay1 vssa vssa vdda vdda short sky130_fd_sc_hd__buf_1
* the x reset closes a clkdlybuf later, once the thick-oxide rail switch has opened, and opens a buffer
* after the pulse ends, which gives the trim words that time to reach the bank
xprlate delay1 vssa vssa vdda vdda prlate sky130_fd_sc_hd__clkdlybuf4s25_1
xprgate short prlate vssa vssa vdda vdda prgate sky130_fd_sc_hd__and2_1
xpr vdda vssa prgate pr drv_buf16
xdelay3 short vssa vssa vdda vdda delayed sky130_fd_sc_hd__buf_1
xdelay4 delayed vssa vssa vdda vdda later sky130_fd_sc_hd__buf_1
xground delayed later vssa vssa vdda vdda ground sky130_fd_sc_hd__and2_2
xpb vdda vssa ground pb drv_buf16
xgroundinv ground vssa vssa vdda vdda ground_b sky130_fd_sc_hd__inv_2
xga vdda vssa ground_b ma ga drv_nand2
xgb vdda vssa ground_b mb gb drv_nand2
xgc vdda vssa ground_b mc gc drv_nand2
xgq vdda vssa ground_b mq gq drv_nand2

* inputs only after the grounds have let go
xidle reset ground vssa vssa vdda vdda idle_n sky130_fd_sc_hd__nor2_2
xevaluate vdda vssa idle_n evaluate drv_buf4
xmcal mcal vssa vssa vdda vdda mcal_b sky130_fd_sc_hd__inv_1
* sr drives the thick-oxide gates of the rail switch driver, so two 16-finger inverters in parallel
* open the rail switch before the x reset and the plate grounds close
xsr vdda vssa evaluate mcal_b sr_b drv_nand4
xsrinv vdda vssa sr_b sr drv_inv16
xsrinv2 vdda vssa sr_b sr drv_inv16
xrf vdda vssa evaluate mcal rf drv_and4
xra vdda vssa evaluate ma ra_b drv_nand4
xrb vdda vssa evaluate mb rb_b drv_nand4
xrc vdda vssa evaluate mc rc_b drv_nand4
xrq evaluate mq vssa vssa vdda vdda rq_b sky130_fd_sc_hd__nand2_1

* regulator: vref hold and dummy load while the plates are grounded
xrhold ground vssa vssa vdda vdda rhold sky130_fd_sc_hd__buf_2
xrdummy ground vssa vssa vdda vdda rdummy sky130_fd_sc_hd__buf_2

* calibration clock stops once done is high
xdoneinv mdone vssa vssa vdda vdda run sky130_fd_sc_hd__inv_1
xcalgate ck run vssa vssa vdda vdda ckcal sky130_fd_sc_hd__dlclkp_1

* trim words and sink into the analog blocks
* The offset bits' drivers grow with the bank's switches, so that a trim word from the logic settles
* on the switch gates while the x reset still holds x.
xt0 o0 vssa vssa vdda vdda t0 sky130_fd_sc_hd__buf_1
xt1 o1 vssa vssa vdda vdda t1 sky130_fd_sc_hd__buf_1
xt2 o2 vssa vssa vdda vdda t2 sky130_fd_sc_hd__buf_2
xt3 o3 vssa vssa vdda vdda t3 sky130_fd_sc_hd__buf_2
xt4 o4 vssa vssa vdda vdda t4 sky130_fd_sc_hd__buf_4
xt5 o5 vssa vssa vdda vdda t5 sky130_fd_sc_hd__buf_4
xtb0 o0 vssa vssa vdda vdda tb0 sky130_fd_sc_hd__inv_1
xtb1 o1 vssa vssa vdda vdda tb1 sky130_fd_sc_hd__inv_1
xtb2 o2 vssa vssa vdda vdda tb2 sky130_fd_sc_hd__inv_2
xtb3 o3 vssa vssa vdda vdda tb3 sky130_fd_sc_hd__inv_2
xtb4 o4 vssa vssa vdda vdda tb4 sky130_fd_sc_hd__inv_4
xtb5 o5 vssa vssa vdda vdda tb5 sky130_fd_sc_hd__inv_4
xr0 n0 vssa vssa vdda vdda r0 sky130_fd_sc_hd__buf_1
xr1 n1 vssa vssa vdda vdda r1 sky130_fd_sc_hd__buf_1
xr2 n2 vssa vssa vdda vdda r2 sky130_fd_sc_hd__buf_1
xr3 n3 vssa vssa vdda vdda r3 sky130_fd_sc_hd__buf_1
xr4 n4 vssa vssa vdda vdda r4 sky130_fd_sc_hd__buf_1
xsink msink vssa vssa vdda vdda rsink sky130_fd_sc_hd__buf_2
xspan0 s0 vssa vssa vdda vdda span0 sky130_fd_sc_hd__buf_1
xspan1 s1 vssa vssa vdda vdda span1 sky130_fd_sc_hd__buf_1
xspan0_b s0 vssa vssa vdda vdda span0_b sky130_fd_sc_hd__inv_1
xspan1_b s1 vssa vssa vdda vdda span1_b sky130_fd_sc_hd__inv_1

* wire estimates on the long switch lines
cwpr pr vssa 40f
cwpb pb vssa 40f
cwsr sr vssa 20f
cwrf rf vssa 20f
.ends phases
