# ----------------------------------------------------------------------------
# config.mk    Stock OpenROAD flow settings of the trim search
# ----------------------------------------------------------------------------

# The flow's own `make lvs` fails as installed on this machine, so the trim
# search has no LVS. Its checks are the routed DRC and antenna count and the
# slack at the slow and fast corners.

SEARCH_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = lna_trim_search
export DESIGN_NICKNAME = lna_trim_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(SEARCH_HOME)/../../rtl/lna_trim_search.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEARCH_HOME)/constraint.sdc

# SDC_FILE is unset by the clock tree step, so the post-tree script reads this one
export SEARCH_SDC = $(SEARCH_HOME)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Metal1 to Metal5 on the cells' grid, since the platform's tracks miss it
export MAKE_TRACKS   = $(SEARCH_HOME)/tracks.tcl
export FASTROUTE_TCL = $(SEARCH_HOME)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair runs in the post-tree script instead, after the SDC is read again
# so that the port budgets follow the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEARCH_HOME)/post_cts.tcl

export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------------

# fillers without the decap cells, as signoff help closing gives for this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
