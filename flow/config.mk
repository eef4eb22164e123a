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
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(NYALA_FLOW)/make_tracks.tcl

# -------------------------------------------------------------------------
# Clock tree
# -------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too. At 100 um between
# buffers the root drove all 16 leaf buffers, so the trunk is buffered
# every 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The default buf_8 leaves took 60% more clock power than buf_4.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# -------------------------------------------------------------------------
# Routing and fill
# -------------------------------------------------------------------------
export FASTROUTE_TCL = $(NYALA_FLOW)/fastroute.tcl

# Fill cells only, with the platform's decap cells left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
