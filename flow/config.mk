export DESIGN_NAME = jundac_logic
export PLATFORM    = ihp-sg13g2

export JUNDAC_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(JUNDAC_FLOW)../rtl/jundac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(JUNDAC_FLOW)constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# timing closure at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The platform's TopMetal ring and straps need a core about 50 um wide, which the
# 840 um2 of cells fill to only 20 %.
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.6

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(JUNDAC_FLOW)make_tracks.tcl
export FASTROUTE_TCL = $(JUNDAC_FLOW)fastroute.tcl

# Liberty limits every net, the clock tree too, to a fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing is repaired after the tree against the constraints with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export JUNDAC_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(JUNDAC_FLOW)post_cts.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# switching activity of the final power report
export PRE_FINAL_REPORT_TCL = $(JUNDAC_FLOW)activity.tcl
