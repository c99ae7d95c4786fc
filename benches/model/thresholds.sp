hokdroop model: comparator trip points against the comparator rail at each span code

.include header.spice
.include cells.spice
.include parameters.spice
.csparam supply={vdd}

* comparator rail from the bench at the two sweep levels
vcmp_source vcmp_source 0 {vcmp_a}
rcmp vcmp_source vcmp 1
vdda vdda 0 {vdd}

* x from the bench, the divider's output impedance being irrelevant at DC
vx x_source 0 dc 0.6
rx x_source x 5

* span code through kit buffers
vspan0 span0_source 0 0
vspan1 span1_source 0 0
xspan0 span0_source 0 0 vdda vdda span0 sky130_fd_sc_hd__buf_1
xspan1 span1_source 0 0 vdda vdda span1 sky130_fd_sc_hd__buf_1
xspan0_b span0_source 0 0 vdda vdda span0_b sky130_fd_sc_hd__inv_1
xspan1_b span1_source 0 0 vdda vdda span1_b sky130_fd_sc_hd__inv_1

xarray vcmp 0 x span0 span1 span0_b span1_b c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cmp_array

.control
set num_threads=1
option noinit
* a 1 Tohm shunt on every node steadies the nodes that off span switches leave floating
option rshunt=1e12
* each DC point starts from the one before (see benches/thresholds.sp)
unset ngbehavior
source compatibility.cmd
save v(vcmp) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15)

setplot const
let coarse = vector(15)
compose span0_levels values 0 1 0 1
compose span1_levels values 0 0 1 1
compose rail_levels values $&vcmp_a $&vcmp_b

* coarse sweep for every trip point, then a fine window around each
foreach span 0 1 2 3
  if ($span ge span_first) and ($span le span_last)
    let level = span0_levels[$span]*supply
    alter @vspan0[dc] = $&level
    let level = span1_levels[$span]*supply
    alter @vspan1[dc] = $&level
    foreach rail 0 1
      if $rail le rail_last
        let level = rail_levels[$rail]
        alter @vcmp_source[dc] = $&level
        dc vx 0.40 0.98 2m
        let half = v(vcmp)/2
        foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          meas dc found{$index} when v(c{$index})=half rise=1
          let const.coarse[{$index}-1] = found{$index}
        end
        destroy all
        if $rail eq 0
          set side = a
        else
          set side = b
        end
        foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          let low = coarse[{$index}-1] - 2m
          let high = coarse[{$index}-1] + 2m
          dc vx $&low $&high 0.2m
          let half = v(vcmp)/2
          meas dc trip when v(c{$index})=half rise=1
          let value = trip
          echo "threshold_s{$span}_{$side}_k{$index} = $&value"
          destroy all
        end
      end
    end
  end
end
.endc
.end
