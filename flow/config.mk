# config.mk ---------------------------------------------------------------
# ORFS design configuration of sar_ctrl on ihp-sg13g2
# -------------------------------------------------------------------------

NYALA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NYALA_ROOT := $(abspath $(NYALA_FLOW)/..)

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(NYALA_ROOT)/rtl/sar_ctrl.sv

# The bench passes a copy of this SDC with the output loads appended.
export SDC_FILE       ?= $(NYALA_FLOW)/constraint.sdc

# -------------------------------------------------------------------------
# Corners
# -------------------------------------------------------------------------
# The flow repairs one corner unless both are loaded.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# -------------------------------------------------------------------------
# Floorplan and placement
# -------------------------------------------------------------------------
export CORE_UTILIZATION = 63
export PLACE_DENSITY    = 0.75

# A narrow ring of the block's own (flow/pdn.tcl) in place of the
# platform's, which took 17.5 um on every side.
export PDN_TCL     = $(NYALA_FLOW)/pdn.tcl
export CORE_MARGIN = 8

# The outputs are driven straight from their registers, and the inputs
# reach their gates unbuffered.
export DONT_BUFFER_PORTS = 1

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(NYALA_FLOW)/make_tracks.tcl

# -------------------------------------------------------------------------
# Clock tree
# -------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too, so clusters hold 8
# sinks at most. Buffers every 50 um keep the root from driving more than
# 8 branches. The tree is built of buf_1 alone and without the dummy loads
# that balance it, because at 32 MHz the slack covers its skew and its
# power is a large share of the block's. On the logic of 66 registers that
# took the tree from 44 uW (buf_2 and buf_4) to 25 uW.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size 8 -sink_clustering_max_diameter 50 \
    -distance_between_buffers 50 -buf_list {sg13g2_buf_1} -dont_use_dummy_load

# -------------------------------------------------------------------------
# Routing and fill
# -------------------------------------------------------------------------
export FASTROUTE_TCL = $(NYALA_FLOW)/fastroute.tcl

# Fill cells only, with the platform's decap cells left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
