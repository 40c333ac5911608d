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
* co-simulated fixture. Each ramp is written in 1 ns segments, which puts a
* time point on every nanosecond of the or2's input ramp. Left to itself the
* simulator stepped across the ramp, and the clock gate behind the or2 then
* made false edges that corrupted the controller.
* The repeat time must equal a listed point exactly, so the first is 1u.
Vclk   clk_source 0 PWL(0 0  1u 0
+ 1001n {0.2*vdd}  1002n {0.4*vdd}  1003n {0.6*vdd}  1004n {0.8*vdd}  1005n {vdd}
+ 1495n {vdd}
+ 1496n {0.8*vdd}  1497n {0.6*vdd}  1498n {0.4*vdd}  1499n {0.2*vdd}  1500n 0
+ 2000n 0) r=1u

* ----------------------------------------------------------------------------
* Routed sequencer
* ----------------------------------------------------------------------------
* write_cdl lists the ports in name order, with the supplies last
Xsequencer clk power_down reset_integrator rst_n run sample sample_valid zero
+          0 vdd sequencer
