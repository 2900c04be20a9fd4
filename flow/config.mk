# ORFS configuration of the test-mode sequencer
export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(flow_dir)/../rtl/sequencer.sv
export SDC_FILE      = $(flow_dir)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is erased before the POST_CTS_TCL hook runs, so the hook reads this name.
export SEQUENCER_SDC = $(SDC_FILE)

# Small die, modest density
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Both corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Port budgets count from the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# Tracks on the cells' own grid, which cuts detailed routing time
export MAKE_TRACKS   = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
