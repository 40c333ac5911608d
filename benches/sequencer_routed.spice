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
* co-simulated fixture. Each ramp is written in 0.5 ns steps because the
* simulator otherwise steps across the or2's input ramp in 1 to 2 ns, and the
* clock gate behind it then makes false edges that corrupt the controller.
* The repeat time must equal a listed point exactly, so the first is 1u.
Vclk   clk_source 0 PWL(0 0  1u 0
+ 1000.5n {0.1*vdd}  1001n {0.2*vdd}  1001.5n {0.3*vdd}  1002n {0.4*vdd}  1002.5n {0.5*vdd}
+ 1003n {0.6*vdd}  1003.5n {0.7*vdd}  1004n {0.8*vdd}  1004.5n {0.9*vdd}  1005n {vdd}
+ 1495n {vdd}
+ 1495.5n {0.9*vdd}  1496n {0.8*vdd}  1496.5n {0.7*vdd}  1497n {0.6*vdd}  1497.5n {0.5*vdd}
+ 1498n {0.4*vdd}  1498.5n {0.3*vdd}  1499n {0.2*vdd}  1499.5n {0.1*vdd}  1500n 0
+ 2000n 0) r=1u

* ----------------------------------------------------------------------------
* Routed sequencer
* ----------------------------------------------------------------------------
* write_cdl lists the ports in name order, with the supplies last
Xsequencer clk power_down reset_integrator rst_n run sample sample_valid zero
+          0 vdd sequencer
