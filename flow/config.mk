export DESIGN_NAME = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/rx_ctrl.sv
export SDC_FILE = $(FLOW_DIR)rx_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring needs a core of 100 um or more with 20 um of margin to the die edge. With the
# adaptive loop the cells take about 10000 um2, so a 150 um core keeps the placement near half full.
export DIE_AREA = 0 0 190 190
export CORE_AREA = 20 20 170 170
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty caps every net at a fanout of 8, the clock tree included. On the 150 um core a buffer distance of
# 100 um left the root driving all 16 leaf buffers, so the root's branches are buffered every 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells break the kit's Metal1 spacing rule, so fill with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED = 1
