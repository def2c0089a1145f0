export DESIGN_NAME = lane_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES := $(addprefix $(PROJECT_DIR)/rtl/,$(shell cat $(PROJECT_DIR)/rtl/files.f))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time the tree is built
export LANE_SDC = $(SDC_FILE)

# slow and fast corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# the Liberty's fanout limit of 8 holds on the clock tree too; timing is repaired after the tree in
# post_cts.tcl, once the constraints can add the free-running clock
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# tracks on the cells' grid, 0.48 um sites and 3.78 um rows
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# no last-gasp pass in the timing repair, which bounds its CPU time
export SKIP_LAST_GASP = 1
