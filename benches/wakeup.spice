Column front end wake-up bench
* ============================================================================
* wakeup.spice  Wake from power-down, first frames at 10 nA
* ============================================================================
* Powered down for 50 us. Run rises at 47.5 us, two and a half cycles ahead
* of the release, because it passes the two-flop synchronizer. power_down is
* released at 50 us, and frames 1 to 3 start at 54, 118 and 182 us.
.param dark_on = 1
.include benches/fixture.spice

Vrun   run_source 0 PWL(0 0 47.5u 0 47.505u {vdd})
Vlight light 0 10

.save v(out) v(vref) v(power_down) v(reset_integrator) i(Vdd)

.control
set wr_singlescale
set wr_vecnames
* The print step alone would cap the time step at 10 ns and double the run
tran 10n 247u 0 50n
wrdata wakeup.dat v(out) v(vref) v(power_down) v(reset_integrator) i(Vdd)
.endc
.end
