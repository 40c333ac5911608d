Column front end lag bench
* ============================================================================
* lag.spice  Zero-input frame after a full-scale frame
* ============================================================================
* Run rises at 2.5 us and power_down is released at 5 us. Frames start at
* 9 us + 64 us k. Frame 0 is discarded, frame 1 runs at 0 nA after a 0 nA
* frame, frame 2 at 10 nA and frame 3 at 0 nA again. The photocurrent steps
* 2 us into the integrator reset of frames 1 and 2.
.param dark_on = 1
.include benches/fixture.spice

Vrun   run_source 0 PWL(0 0 2.5u 0 2.505u {vdd})
Vlight light 0 PWL(0 0 126u 0 126.01u 10 190u 10 190.01u 0)

.save v(out) v(vref) v(in) v(vint) v(power_down) v(reset_integrator)

.control
set wr_singlescale
set wr_vecnames
* The print step alone would cap the time step at 10 ns and double the run
tran 10n 265u 0 50n
wrdata lag.dat v(out) v(vref) v(in) v(vint) v(power_down) v(reset_integrator)
.endc
.end
