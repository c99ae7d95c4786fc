read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design hokdroop_cal
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)

proc figure {name value} {
  puts [format "%s = %.4f" $name $value]
}

# timing, one Liberty corner a session
if {$::env(REPORT) == "timing"} {
  check_setup -verbose
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  figure setup_slack_ns [sta::worst_slack -max]
  figure hold_slack_ns [sta::worst_slack -min]
  exit
}

# Power at 125 MHz. The comparator taps are given 0.5 transitions a cycle, as from
# a comparator that sits on its threshold, and the enable stays high.
set_power_activity -input_ports {inputs[2] inputs[1] inputs[0]} -activity 0.5
set_power_activity -input_ports {inputs[3]} -activity 0 -duty 1
report_power -digits 6
figure power_calibration_uw [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6}]

# After valid the phases block stops this clock, so only the taps move and every
# register holds.
set taps_density [expr {0.5 / 8.0}]
delete_clock [get_clocks clk]
set_power_activity -input_ports {inputs[4] inputs[3]} -density 0
set_power_activity -input_ports {inputs[2] inputs[1] inputs[0]} -density $taps_density
set_power_activity -pins [all_registers -output_pins] -density 0
report_power -digits 6
set power [sta::design_power [sta::cmd_scene]]
figure power_valid_uw [expr {[lindex $power 3] * 1e6}]
figure leakage_ua [expr {[lindex $power 2] / 1.8 * 1e6}]
figure cells [llength [get_cells *]]
