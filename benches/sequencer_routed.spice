* ============================================================================
* sequencer_routed.spice  Routed sequencer on the channel supply
* ============================================================================
* The netlist is OpenROAD's write_cdl of the stock flow (make flow). Its
* cells share vdd with the front end, so i(Vdd) counts them too.
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include build/flow/sequencer.cdl

* ----------------------------------------------------------------------------
* Bench clock
* ----------------------------------------------------------------------------
* 1 MHz with 5 ns linear edges, rising on whole microseconds, as in the
* co-simulated fixture. Each ramp is written in 0.25 ns steps because the
* simulator otherwise steps across the or2's input ramp in 1 to 2 ns, and the
* clock gate behind it then makes false edges that corrupt the controller.
Vclk   clk_source 0 PWL(0 0  1000n 0
+ 1000.25n {0.05*vdd}  1000.50n {0.10*vdd}  1000.75n {0.15*vdd}  1001n {0.20*vdd}
+ 1001.25n {0.25*vdd}  1001.50n {0.30*vdd}  1001.75n {0.35*vdd}  1002n {0.40*vdd}
+ 1002.25n {0.45*vdd}  1002.50n {0.50*vdd}  1002.75n {0.55*vdd}  1003n {0.60*vdd}
+ 1003.25n {0.65*vdd}  1003.50n {0.70*vdd}  1003.75n {0.75*vdd}  1004n {0.80*vdd}
+ 1004.25n {0.85*vdd}  1004.50n {0.90*vdd}  1004.75n {0.95*vdd}  1005n {vdd}
+ 1495n {vdd}
+ 1495.25n {0.95*vdd}  1495.50n {0.90*vdd}  1495.75n {0.85*vdd}  1496n {0.80*vdd}
+ 1496.25n {0.75*vdd}  1496.50n {0.70*vdd}  1496.75n {0.65*vdd}  1497n {0.60*vdd}
+ 1497.25n {0.55*vdd}  1497.50n {0.50*vdd}  1497.75n {0.45*vdd}  1498n {0.40*vdd}
+ 1498.25n {0.35*vdd}  1498.50n {0.30*vdd}  1498.75n {0.25*vdd}  1499n {0.20*vdd}
+ 1499.25n {0.15*vdd}  1499.50n {0.10*vdd}  1499.75n {0.05*vdd}  1500n 0
+ 2000n 0) r=1u

* ----------------------------------------------------------------------------
* Routed sequencer
* ----------------------------------------------------------------------------
* write_cdl lists the ports in name order, with the supplies last
Xsequencer clk power_down reset_integrator rst_n run sample sample_valid zero
+          0 vdd sequencer
