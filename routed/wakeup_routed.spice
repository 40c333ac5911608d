Column front end wake-up bench, routed sequencer
* ============================================================================
* wakeup_routed.spice  Wake with the routed sequencer on the kit's cells
* ============================================================================
* The routed sequencer runs on the kit's cells, on the channel's supply.
* Powered down for 20 us, the last 10 us of which give the power-down
* current. Run rises at 17.5 us, two and a half cycles ahead of the release,
* because it passes the two-flop synchronizer. power_down is released at
* 20 us, and frames 1 to 3 start at 24, 88 and 152 us.
.param dark_on = 1
.include benches/channel_fixture.spice
.include benches/sequencer_routed.spice

Vrun   run_source 0 PWL(0 0 17.5u 0 17.505u {vdd})
Vlight light 0 10

* Gear integration and a step of at most 100 ns. With the trapezoidal rule
* the kit's cells ring on their ns edges and the controller loses its state.
* Bypass skips the cells that have not moved, which is most of them.
.options method=gear bypass=1

.save v(out) v(vref) v(power_down) v(reset_integrator) i(Vdd)

.control
set wr_singlescale
set wr_vecnames
tran 10n 217u 0 100n
wrdata wakeup.dat v(out) v(vref) v(power_down) v(reset_integrator) i(Vdd)
.endc
.end
