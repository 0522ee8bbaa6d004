SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/../..)

export DESIGN_NAME = buka_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/buka_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc

# The SDC is read again once the tree is built, when the flow has dropped SDC_FILE
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/constraint.sdc

# LIBERTY CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The core is wider than the stock grid's TopMetal1 straps need, and sits on
# the site grid so the tracks below line up with the cells' pins
export DIE_AREA      = 0 0 96 96
export CORE_AREA     = 17.76 18.9 78.24 77.49
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.05

# ROUTE
# Fillers only: decap cells dropped in after the route were not clean on this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
