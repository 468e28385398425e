# Calibration logic on ihp-sg13g2

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = mic_cal
export DESIGN_NICKNAME = mic_cal
export PLATFORM = ihp-sg13g2

# Same source as the co-simulation
export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/mic_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# Repair at both timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Tracks on the cell grid
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Clock tree
# Liberty allows a fanout of 8, which binds the tree's leaves and root as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler cells without the platform's decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal fill
export USE_FILL = 1
