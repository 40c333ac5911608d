* ============================================================================
* fixture.spice  Channel fixture with the co-simulated sequencer
* ============================================================================
* The including deck drives run and light and sets dark_on.

.include benches/channel_fixture.spice
.include benches/sequencer.spice

* The sequencer and its drivers have their own supply, so i(Vdd) is the
* front end's current alone.
Vdd_logic  vdd_logic 0 {vdd}

* 1 MHz, 5 ns edges, rising on whole microseconds
Vclk       clk_source 0 PULSE(0 {vdd} 1u 5n 5n 495n 1u)

Xsequencer vdd_logic 0 clk rst_n run power_down reset_integrator zero sample
+          sample_valid sequencer_io
