export DESIGN_NAME = hokdroop_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(HOKDROOP_ROOT)/rtl/hokdroop_cal.sv
export SYNTH_HDL_FRONTEND = slang

# The kit's full adders ripple slowly at the slow corner; gates from ABC gave 4.6 ns more slack
# after synthesis.
export ADDER_MAP_FILE :=
export SDC_FILE = $(HOKDROOP_ROOT)/flow/constraint.sdc

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair at both Liberty corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The flow clears SDC_FILE before its post-tree step, so the constraints are read
# again there under a name of their own, with the tree marked as built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOKDROOP_ROOT)/flow/post_cts.tcl
export HOKDROOP_SDC = $(SDC_FILE)
