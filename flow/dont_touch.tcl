# ============================================================================
# dont_touch.tcl  Keep the clock input gate first on clk
# ============================================================================
set_dont_touch [get_cells clock_input_gate]
set_dont_touch [get_nets clk]
