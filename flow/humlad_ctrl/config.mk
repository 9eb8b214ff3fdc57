# Humlad control register on IHP SG13G2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME = humlad_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/humlad_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Keep the SDC path for the hook after the tree, because the flow unsets SDC_FILE by then
export HUMLAD_CTRL_SDC = $(SDC_FILE)

export NUM_CORES = 2
export OR_SEED = 1

# Repair both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of 100 um or more with 20 um around it. Rows start on multiples
# of their 3.78 um height from the die origin, so the core is given on that grid to avoid a snap
# that would leave it under 100 um tall.
export DIE_AREA = 0 0 141.12 145.32
export CORE_AREA = 20.16 22.68 120.96 124.74

# Lay tracks on the cells' 0.48 um by 0.42 um grid, because the platform's own miss it,
# which slows detailed routing
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves stay at 8 sinks or fewer
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing once the tree is built, against port delays taken from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Finish
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Decap cells break rule M1.b of the kit's deck, so only fill cells are placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1
