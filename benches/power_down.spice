Column front end power-down current bench
* ============================================================================
* power_down.spice  Powered-down supply current with the routed sequencer
* ============================================================================
* rst_n is released at 0.3 us and run stays low, so the reset synchronizer
* takes two clock edges and the input gate then holds the clock off. The
* mean supply current of the last 10 us (20 to 30 us) is the figure.
.param dark_on = 1
.include benches/channel_fixture.spice
.include benches/sequencer_routed.spice

Vrun   run_source 0 0
Vlight light 0 0

* Gear, because the cells ring on their ns edges under the trapezoidal rule
* and the clock gate then makes false edges. No device bypass, with which
* the logic lost its count in long runs. KLU takes a fifth off each step of
* the 1,200 cell transistors.
.options method=gear bypass=0 klu

.save v(power_down) v(run) i(Vdd)

.control
set wr_singlescale
set wr_vecnames
* Steps of 10 ns at most. After longer steps the stack nodes inside the
* kit's cells, which carry no junction capacitance, drift until a register
* flips with no clock edge.
tran 10n 30u 0 10n
wrdata power_down.dat v(power_down) v(run) i(Vdd)
.endc
.end
