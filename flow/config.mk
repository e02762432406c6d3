SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

# sources
export SYNTH_HDL_FRONTEND = slang
# The platform lists sg13g2_lgcp_1 among DONT_USE_CELLS. That only keeps the mapper and
# resizer from choosing it, so the instance in clock_gate.v stays, and seq_flow checks the
# routed netlist for it.
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv $(SEQUENCER_ROOT)/flow/clock_gate.v
export SDC_FILE = $(SEQUENCER_ROOT)/flow/sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export OR_SEED = 7
export NUM_CORES ?= 2

# floorplan
# The power ring needs a core of about 100 um whatever the cell count.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export MAKE_TRACKS = $(SEQUENCER_ROOT)/flow/make_tracks.tcl

# clock tree
# The Liberty fanout limit of 8 binds the tree's leaves and root as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl

# routing and fill
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
