Column front end offset bench
* ============================================================================
* offset.spice  Held output at zero input
* ============================================================================
* Zero input: no photocurrent and no dark current, with Cdet kept. Run rises
* at 2.5 us and passes the reset and run synchronizers, so power_down is
* released at 5 us. One frame starts at 9 us and is read at 72.5 us.
.param dark_on = 0
.include benches/fixture.spice

Vrun   run_source 0 PWL(0 0 2.5u 0 2.505u {vdd})
Vlight light 0 0

.save v(out) v(vref) v(in) v(power_down) v(reset_integrator)

.control
set wr_singlescale
set wr_vecnames
* The print step alone would cap the time step at 10 ns and double the run
tran 10n 73u 0 50n
wrdata offset.dat v(out) v(vref) v(in) v(power_down) v(reset_integrator)
.endc
.end
