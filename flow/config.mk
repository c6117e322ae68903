# ---------------------------------------------------------------------------
# config.mk    stock ORFS flow for the self-test sequencer
# ---------------------------------------------------------------------------

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = abecam_bist
export DESIGN_NICKNAME    = abecam_bist
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/abecam_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------------------
# Corners and repair
# ---------------------------------------------------------------------------

# Both library corners are timed and repaired together, with the platform's
# SLOW_LIB_FILES and FAST_LIB_FILES.
export CORNERS                = slow fast

# The slack is judged with 5% derates, which write_sdc drops from every
# stage's SDC. The margins stand in for them during repair.
export SETUP_SLACK_MARGIN     = 0.15
export HOLD_SLACK_MARGIN      = 0.10

# Timing is repaired after the tree in POST_CTS_TCL instead, once the SDC
# has been read again against the built tree. SDC_FILE is unset by then, so
# the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export ABECAM_SDC             = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Synthesis gives about 8,400 um2 for 91 flip-flops, half of a 130 um core.
# The 20 um margin holds the power ring.
export DIE_AREA           = 0 0 170 170
export CORE_AREA          = 20 20 150 150
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid, which triples routing time.
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# Liberty limits every pin to a fanout of 8, the tree included, and the
# root needs buffers along its wire as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------------------
# Finish
# ---------------------------------------------------------------------------

# Fill goes in after detailed routing and is never checked against the
# wires. Decap cells carry Metal1 inside the row, so plain fillers only.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
