Column front end transfer bench
* ============================================================================
* transfer.spice  Channel transfer from 0 to 10 nA
* ============================================================================
* Run rises at 2.5 us and power_down is released at 5 us, after the reset
* and run synchronizers. Frames start at 9 us + 64 us k. Frame 0 settles
* the channel after wake and is discarded, and frames 1 to 6 run at 0, 2,
* 4, 6, 8 and 10 nA on top of the dark current. The photocurrent steps 2 us
* into the integrator reset of frames 1 to 5.
.param dark_on = 1
.include benches/fixture.spice

Vrun   run_source 0 PWL(0 0 2.5u 0 2.505u {vdd})
Vlight light 0 PWL(0 0
+ 126u 0 126.01u 2    190u 2  190.01u 4    254u 4  254.01u 6
+ 318u 6 318.01u 8    382u 8  382.01u 10)

.save v(out) v(vref) v(in) v(ro_out) v(power_down) v(reset_integrator)

.control
set wr_singlescale
set wr_vecnames
* The print step alone would cap the time step at 10 ns and double the run
tran 10n 457u 0 50n
wrdata transfer.dat v(out) v(vref) v(in) v(ro_out) v(power_down) v(reset_integrator)
.endc
.end
