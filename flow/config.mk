# ==============================================================================
# config.mk      stock OpenROAD flow settings of the sequencer
# ==============================================================================

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

# design
# The flow takes the project's own Yosys netlist, so that the routed cells are
# the ones that the transistor benches simulate.
export VERILOG_FILES       = rtl/sequencer.sv
export SYNTH_NETLIST_FILES = build/rtl/sequencer_gates.v
export SDC_FILE            = flow/sequencer.sdc

# timing corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of at least 100 um, 20 um or more inside the die.
export DIE_AREA      = 0 0 160 160
export CORE_AREA     = 30 30 130 130
export PLACE_DENSITY = 0.6

# clock tree
# The Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' grid, so every lower layer gets the
# cells' pitches.
export MAKE_TRACKS   = flow/tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
