# Test controller on the stock flow

export DESIGN_NAME = test_ctrl
export DESIGN_NICKNAME = test_ctrl
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/test_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Reports
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

# Floorplan
# The platform's power ring needs a core of about 100 um, 20 um inside the die.
# The core's corners sit on the site grid of 0.48 by 3.78 um.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.4

# Tracks and global routing
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves, and the root needs a
# buffer distance of its own.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill
# Decap cells break rule M1.b of the kit's DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Run
export OR_SEED = 1
export NUM_CORES ?= 2
