# Settle controller through the stock flow

CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
CTRL_ROOT := $(abspath $(CTRL_FLOW)/..)

export DESIGN_NAME = settle_ctrl
export DESIGN_NICKNAME = settle_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTRL_ROOT)/rtl/settle_ctrl.sv
export SDC_FILE = $(CTRL_FLOW)/constraint.sdc

# One thread a step, since the block is tiny and the cores are shared
export NUM_CORES = 1

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# Tracks on the cells' grid
export MAKE_TRACKS = $(CTRL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW)/fastroute.tcl

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
