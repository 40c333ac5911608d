Column front end active supply current bench
* ============================================================================
* active.spice  Wake and one frame with the routed sequencer
* ============================================================================
* rst_n is released at 0.3 us and the reset synchronizer is through at the
* edge of 2 us. Run rises at 2.5 us, power_down is released at 5 us and
* frames start at 9 us and 73 us. The first frame runs at 10 nA. The mean
* supply current from one fall of reset_integrator to the next is the
* figure.
.param dark_on = 1
.include benches/channel_fixture.spice
.include benches/sequencer_routed.spice

Vrun   run_source 0 PWL(0 0 2.5u 0 2.505u {vdd})
Vlight light 0 10

* Gear, no device bypass and KLU, as in the power-down bench
.options method=gear bypass=0 klu

.save v(power_down) v(reset_integrator) v(zero) v(sample) v(sample_valid) v(run) i(Vdd)

.control
set wr_singlescale
set wr_vecnames
* Steps of 10 ns at most. After longer steps the stack nodes inside the
* kit's cells, which carry no junction capacitance, drift until a register
* flips with no clock edge.
tran 10n 74u 0 10n
wrdata active.dat v(power_down) v(reset_integrator) v(zero) v(sample) v(sample_valid) v(run) i(Vdd)
.endc
.end
