Column front end transfer bench
* ============================================================================
* transfer.spice  Channel transfer from 0 to 10 nA
* ============================================================================
* Frames start at 7 us + 64 us k. The photocurrent steps by 2 nA at 2 us
* into each integrator reset, on top of the dark current.
.param dark_on = 1
.include benches/fixture.spice

Vrun   run_source 0 PWL(0 0 2.5u 0 2.505u {vdd})
Vlight light 0 PWL(0 0
+  66u 0  66.01u 2    130u 2  130.01u 4    194u 4  194.01u 6
+ 258u 6 258.01u 8    322u 8  322.01u 10)

.save v(out) v(vref) v(in) v(ro_out) v(power_down) v(reset_integrator)

.control
set wr_singlescale
set wr_vecnames
tran 10n 391u
wrdata transfer.dat v(out) v(vref) v(in) v(ro_out) v(power_down) v(reset_integrator)
.endc
.end
