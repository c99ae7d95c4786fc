.subckt regulator vdda vssa vref en ph ps sink r0 r1 r2 r3 r4 vcmp tap feedback

* enable and reference hold
xenable_n en vssa vssa vdda vdda en_n sky130_fd_sc_hd__inv_1
xhold_n ph en vssa vssa vdda vdda hold_n sky130_fd_sc_hd__nand2_1

* trim code complements
xr0_n r0 vssa vssa vdda vdda r0_n sky130_fd_sc_hd__inv_1
xr1_n r1 vssa vssa vdda vdda r1_n sky130_fd_sc_hd__inv_1
xr2_n r2 vssa vssa vdda vdda r2_n sky130_fd_sc_hd__inv_1
xr3_n r3 vssa vssa vdda vdda r3_n sky130_fd_sc_hd__inv_1
xr4_n r4 vssa vssa vdda vdda r4_n sky130_fd_sc_hd__inv_1

* feedback string
xstring vcmp vssa tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 reg_string

* tap selection, r0 at the taps and r4 at the root
xselect0_0 vdda vssa vcmp tap1 r0 r0_n level0_0 reg_select
xselect0_1 vdda vssa tap2 tap3 r0 r0_n level0_1 reg_select
xselect0_2 vdda vssa tap4 tap5 r0 r0_n level0_2 reg_select
xselect0_3 vdda vssa tap6 tap7 r0 r0_n level0_3 reg_select
xselect0_4 vdda vssa tap8 tap9 r0 r0_n level0_4 reg_select
xselect0_5 vdda vssa tap10 tap11 r0 r0_n level0_5 reg_select
xselect0_6 vdda vssa tap12 tap13 r0 r0_n level0_6 reg_select
xselect0_7 vdda vssa tap14 tap15 r0 r0_n level0_7 reg_select
xselect0_8 vdda vssa tap16 tap17 r0 r0_n level0_8 reg_select
xselect0_9 vdda vssa tap18 tap19 r0 r0_n level0_9 reg_select
xselect0_10 vdda vssa tap20 tap21 r0 r0_n level0_10 reg_select
xselect0_11 vdda vssa tap22 tap23 r0 r0_n level0_11 reg_select
xselect0_12 vdda vssa tap24 tap25 r0 r0_n level0_12 reg_select
xselect0_13 vdda vssa tap26 tap27 r0 r0_n level0_13 reg_select
xselect0_14 vdda vssa tap28 tap29 r0 r0_n level0_14 reg_select
xselect0_15 vdda vssa tap30 tap31 r0 r0_n level0_15 reg_select

xselect1_0 vdda vssa level0_0 level0_1 r1 r1_n level1_0 reg_select
xselect1_1 vdda vssa level0_2 level0_3 r1 r1_n level1_1 reg_select
xselect1_2 vdda vssa level0_4 level0_5 r1 r1_n level1_2 reg_select
xselect1_3 vdda vssa level0_6 level0_7 r1 r1_n level1_3 reg_select
xselect1_4 vdda vssa level0_8 level0_9 r1 r1_n level1_4 reg_select
xselect1_5 vdda vssa level0_10 level0_11 r1 r1_n level1_5 reg_select
xselect1_6 vdda vssa level0_12 level0_13 r1 r1_n level1_6 reg_select
xselect1_7 vdda vssa level0_14 level0_15 r1 r1_n level1_7 reg_select

xselect2_0 vdda vssa level1_0 level1_1 r2 r2_n level2_0 reg_select
xselect2_1 vdda vssa level1_2 level1_3 r2 r2_n level2_1 reg_select
xselect2_2 vdda vssa level1_4 level1_5 r2 r2_n level2_2 reg_select
xselect2_3 vdda vssa level1_6 level1_7 r2 r2_n level2_3 reg_select

xselect3_0 vdda vssa level2_0 level2_1 r3 r3_n level3_0 reg_select
xselect3_1 vdda vssa level2_2 level2_3 r3 r3_n level3_1 reg_select

xselect4_0 vdda vssa level3_0 level3_1 r4 r4_n tap reg_select

* amplifier, pass device, output capacitor and sink
xcore vdda vssa vref feedback en en_n hold_n vcmp reg_core
xcapacitor vcmp vssa reg_capacitor
xsink vcmp vssa sink reg_sink

.ends regulator
