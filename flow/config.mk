# ------------------------------------------------------------------------------
# config.mk -- ORFS design configuration of the sequencer
# ------------------------------------------------------------------------------
export DESIGN_NAME        = kerpa_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = rtl/kerpa_seq.sv
export SDC_FILE           = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Liberty corners
# ------------------------------------------------------------------------------
# The kit's Liberty is read in place of the platform's copy, which is one
# revision older.
PDK_ROOT ?= /opt/pdk
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.60

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.05

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
export MAKE_TRACKS        = flow/make_tracks.tcl
export FASTROUTE_TCL      = flow/fastroute.tcl

# Decap cells are left out of the fill, which follows detailed routing.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = flow/corner_slack.tcl
