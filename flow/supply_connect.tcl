# ============================================================================
# supply_connect.tcl  Release the input gate for its supply connections
# ============================================================================
# global_connect skips the pins of a dont_touch cell and would leave the
# input gate's supply pins unconnected in the netlist.
unset_dont_touch [get_cells clock_input_gate]
