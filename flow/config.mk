# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of the access sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME        = urbal_seq
export DESIGN_NICKNAME    = urbal_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(URBAL_ROOT)/rtl/urbal_seq.sv
export SDC_FILE           = $(URBAL_ROOT)/flow/urbal_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# SLOW_LIB_FILES and FAST_LIB_FILES come from the platform.

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The power ring sits in the 20 um between core and die edge, so the core
# is kept at 100 um or more although the cells fill well under half of it.

export DIE_AREA           = 0 0 140.64 147.42
export CORE_AREA          = 20.16 22.68 120.48 124.74
export MAKE_TRACKS        = $(URBAL_ROOT)/flow/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The kit's fanout limit of 8 holds on clock nets too.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(URBAL_ROOT)/flow/post_cts.tcl
export URBAL_SEQ_SDC          = $(URBAL_ROOT)/flow/urbal_seq.sdc

# ----------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------

export FASTROUTE_TCL          = $(URBAL_ROOT)/flow/fastroute.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL  = $(URBAL_ROOT)/flow/corner_slack.tcl

# RST_N gates the DOUT latch clock, and where one of those latches is the
# reference pin of the port delays, report_checks -from never ends. The
# stock reports are left out, and corner_slack.tcl writes the slack at
# each corner.
export SKIP_REPORT_METRICS    = 1
