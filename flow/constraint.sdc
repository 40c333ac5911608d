# ============================================================================
# constraint.sdc  Timing constraints of the sequencer
# ============================================================================
current_design sequencer

set period 1000.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_input_transition 5.0 [get_ports clk]

# ----------------------------------------------------------------------------
# Inputs and outputs
# ----------------------------------------------------------------------------
# run and rst_n are asynchronous and pass two-flop synchronizers.
set_input_transition 5.0 [get_ports {run rst_n}]
set_false_path -from [get_ports {run rst_n}]

set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.005 [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
