Column front end zero-input stages
* ============================================================================
* zero.spice  Held output at zero input, split by stage
* ============================================================================
* The offset bench's stimulus and record, with three more figures. The
* integrator's part is vint - vsum before zero falls, the readout's is
* ro_out - vref before sample falls less the integrator's, and the hold's
* is the held output less ro_out - vref. Each level is read 20 ns ahead of
* the edge that ends it, because the edge itself kicks the switched nodes.
.param dark_on = 0
.include benches/fixture.spice

Vrun   run_source 0 PWL(0 0 2.5u 0 2.505u {vdd})
Vlight light 0 0

.save v(out) v(vref) v(in) v(vint) v(ro_out) v(power_down) v(reset_integrator)
+ v(zero) v(sample)

.control
set wr_singlescale
set wr_vecnames
tran 10n 73u 0 50n
wrdata offset.dat v(out) v(vref) v(in) v(power_down) v(reset_integrator)

* Frame edges
meas tran frame_start when v(reset_integrator)=0.9 fall=1
meas tran zero_fall when v(zero)=0.9 fall=1
meas tran sample_fall when v(sample)=0.9 fall=1

* Stage levels
let zero_read = zero_fall - 20n
let sample_read = sample_fall - 20n
let held_read = frame_start + 63.5u
let integrator_out = v(vint) - v(in)
let readout_out = v(ro_out) - v(vref)
let held_out = v(out) - v(vref)
meas tran integrator_v find integrator_out at=$&zero_read
meas tran readout_v find readout_out at=$&sample_read
meas tran held_v find held_out at=$&held_read
let integrator_mv = integrator_v * 1e3
let readout_mv = (readout_v - integrator_v) * 1e3
let hold_mv = (held_v - readout_v) * 1e3
echo "integrator_mv = $&integrator_mv"
echo "readout_mv = $&readout_mv"
echo "hold_mv = $&hold_mv"
.endc
.end
