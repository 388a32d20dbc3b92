export DESIGN_NAME = rq_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/rq_bist.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the kit's range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# run
export NUM_CORES = 2
export OR_SEED = 1

# the flow's reference-clock step after global route redefines the clock without
# its waveform; sourcing the constraints again restores the 5 ns high phase
export POST_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/constraint.sdc

# worst slack of each corner
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
