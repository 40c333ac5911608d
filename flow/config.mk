# ============================================================================
# config.mk  Stock-flow settings of the sequencer, sky130hd
# ============================================================================
# flow/run.sh sets FLOW_SOURCE to the repository root.
export DESIGN_NAME       = sequencer
export DESIGN_NICKNAME   = sequencer
export PLATFORM          = sky130hd

export VERILOG_FILES     = $(FLOW_SOURCE)/rtl/sequencer.sv
export SDC_FILE          = $(FLOW_SOURCE)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# The kit's Liberty has no view at 1.62 V or 1.98 V. Each corner uses,
# of the two views nearest in supply whose temperatures bracket its own,
# the one with less slack (ss at 1.60 V and ff at 1.95 V, both at -40 C).
# The hold margin covers the difference between the flow, with both
# corners in one session, and a timing run with one corner loaded.
KIT_LIB                  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# One met4 and one met5 strap of the stock grid cross the core.
export DIE_AREA          = 0 0 50 50
export CORE_AREA         = 5.52 5.44 44.62 43.52
export PLACE_DENSITY     = 0.45

# ----------------------------------------------------------------------------
# Clock input
# ----------------------------------------------------------------------------
# The input gate and the clk net are dont_touch from the floorplan on, so
# no port buffer, resizing, pin swap or repair puts a cell between clk and
# the gate. The grid step releases the gate only while it connects supplies.
export PRE_FLOORPLAN_TCL = $(FLOW_SOURCE)/flow/dont_touch.tcl
export PRE_PDN_TCL       = $(FLOW_SOURCE)/flow/supply_connect.tcl
export POST_PDN_TCL      = $(FLOW_SOURCE)/flow/dont_touch.tcl

# The stock clock tree would buffer the gated nets behind the input gate,
# and those buffers leak while powered down. About 20 registers at 1 MHz
# need no tree, so the tree builder is given clk alone, which it skips.
export CTS_ARGS          = -clk_nets clk
