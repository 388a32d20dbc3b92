export DESIGN_NAME = rq_ff_array
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/rq_ff_array.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# run
export NUM_CORES = 2
export OR_SEED = 1
