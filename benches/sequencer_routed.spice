* ============================================================================
* sequencer_routed.spice  Routed sequencer on the channel supply
* ============================================================================
* The netlist is OpenROAD's write_cdl of the stock flow (make flow). Its
* cells share vdd with the front end, so i(Vdd) counts them too.
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include build/flow/sequencer.cdl

* write_cdl lists the ports in name order, with the supplies last
Xsequencer clk power_down reset_integrator rst_n run sample sample_valid zero
+          0 vdd sequencer
