SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME     = sar_sequencer
export DESIGN_NICKNAME = sar_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQUENCER_FLOW)/../rtl/sar_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1
export SDC_FILE           = $(SEQUENCER_FLOW)/sar_sequencer.sdc
export SEQUENCER_SDC      = $(SEQUENCER_FLOW)/sar_sequencer.sdc

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# The stock core ring ends about 1 um inside the die edge, where its vias
# came within Metal3 spacing of the pins. Two and a half more microns clear it.
export CORE_MARGIN      = 20

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too, so the leaves get
# clusters of 8 and the root buffers every 50 um.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 50

# The port budgets count from the registers' mean clock arrival, which only
# exists once the tree is built. The SDC is read again after the tree and
# timing is repaired there instead of in the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl

# ROUTING
export MAKE_TRACKS   = $(SEQUENCER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/global_route.tcl
