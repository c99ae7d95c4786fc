set clock_port [get_ports {inputs[4]}]
set reset_port [get_ports {inputs[3]}]
set comparator_ports [get_ports {inputs[2] inputs[1] inputs[0]}]

create_clock -name clk -period 8 $clock_port
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# drivers and loads of the neighbouring kit cells
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_1 -pin GCLK $clock_port
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [list $reset_port $comparator_ports]
set_load 0.015 [all_outputs]

# The comparator taps leave capture registers on the same rising edge through a buf_2 and
# are taken here on the falling edge, so 1.5 ns of their half period is given to the outside.
set_input_delay -clock clk -max 1.5 $comparator_ports
set_input_delay -clock clk -min 0.2 $comparator_ports

# the enable, buffered, is the asynchronous reset
set_input_delay -clock clk -max 1.5 $reset_port
set_input_delay -clock clk -min 0.2 $reset_port
# Removal is not timed because the release passes two registers before the sequence leaves
# its hold, and every other register is held to its reset value until then.
set_false_path -hold -from $reset_port

# Group selections and trims change inside the reset pulse that follows the rising edge, and the
# offset trim's drivers must have switched the bank before the x reset lets x go, since a bank
# switch that moves later puts its charge on x. The phases testbench, with the kit cells' layout
# parasitics at each Liberty corner's process, supply and temperature, releases the x reset 3.05,
# 2.00 and 1.41 ns after this clock at the slow, typical and fast corners, and the trim drivers
# take 0.22, 0.16 and 0.13 ns of it. The flow, which has both corners loaded, is given the fast
# figure.
array set output_deadline {slow 2.83 fast 1.28 typical 1.84 flow 1.28}
set corner flow
if {[info exists ::env(HOKDROOP_CORNER)]} {
  set corner $::env(HOKDROOP_CORNER)
}
set_output_delay -clock clk -max [expr {8 - $output_deadline($corner)}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
