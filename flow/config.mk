# lacus_ctrl on sky130hd

export DESIGN_NAME = lacus_ctrl
export DESIGN_NICKNAME = lacus_ctrl
export PLATFORM = sky130hd

# SystemVerilog through slang, as one compilation unit
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(DESIGN_DIR)/rtl
export SDC_FILE = $(DESIGN_DIR)/lacus_ctrl.sdc

# Leave adders to ABC
# The platform's full-adder map builds ripple chains, which left the trim path 1.7 times as long.
export ADDER_MAP_FILE :=

# Slow and fast corners
# Timing repair sees only the corners listed here, so both are given. They are the kit's usual
# slow and fast corners, whose supplies of 1.60 and 1.95 V lie outside the logic's 1.71 to 1.89 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.100
export SETUP_SLACK_MARGIN = 0.100

# Timing repair after the tree
# The stock repair after clock tree synthesis is skipped, and post_cts.tcl repairs once the port
# budgets count from the tree. SDC_FILE is unset by then, so the SDC goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export LACUS_SDC_FILE = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# One thread, so that the flow's CPU time is its own
export NUM_CORES = 1
