# ----------------------------------------------------------------------------
# config.mk   Stock OpenROAD flow of the wake sequencer
# ----------------------------------------------------------------------------
SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQUENCER_FLOW)/../rtl/wake_sequencer.sv
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The bench counts as one core of the sign-off.
export NUM_CORES = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The stock grid's TopMetal straps need a core at least 54 um wide, more than
# a utilisation target gives for some 650 um^2 of cells, and the rings take
# 16.5 um outside the core.
export DIE_AREA        = 0 0 120 120
export CORE_AREA       = 20 20 100 100
export PLACE_DENSITY   = 0.60
export TNS_END_PERCENT = 100

# The platform's tracks miss the cell grid, so every layer up to Metal5
# takes the site pitch across and a ninth of the row height along.
export MAKE_TRACKS   = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# The fill follows detailed routing, which never checks it, so the
# platform's decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in POST_CTS_TCL instead, once the SDC has
# been read again with the clocks propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

export HOLD_SLACK_MARGIN = 0.1
