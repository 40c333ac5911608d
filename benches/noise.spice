Column front end noise bench
* ============================================================================
* noise.spice  Noise of each phase from .noise, an estimate
* ============================================================================
* ngspice has no periodic noise analysis, so each phase is a stationary
* circuit whose output noise is integrated over the band that a sample of
* that phase keeps. Phases with a 1 Gohm DC path start at 10 kHz to leave
* out that bench resistor's noise, which the real circuit does not have.
.include benches/phases.spice

.control
op

* Reset: noise across Cint when the reset switch opens
noise v(vint_ir, fb_ir) Vvref_ir dec 10 10 1g
let noise_integrator_reset_uv = onoise_total * 1e6
echo "noise_integrator_reset_uv = $&noise_integrator_reset_uv"

* Integration: OTA noise times the Cdet noise gain
noise v(vint_ii, fb_ii) Vvref_ii dec 10 10k 1g
let noise_integrator_integrate_uv = onoise_total * 1e6
echo "noise_integrator_integrate_uv = $&noise_integrator_integrate_uv"

* Readout zero phase: noise sampled on Csa and Csb
noise v(ro_out_rz, vref_rz) Vvref_rz dec 10 10 1g
let noise_readout_zero_uv = onoise_total * 1e6
echo "noise_readout_zero_uv = $&noise_readout_zero_uv"

* Readout transfer: noise on ro_out sampled by the hold
noise v(ro_out_rt, vref_rt) Vvref_rt dec 10 10k 1g
let noise_readout_transfer_uv = onoise_total * 1e6
echo "noise_readout_transfer_uv = $&noise_readout_transfer_uv"

* Hold: noise left on out when the top switch opens
noise v(out_rt, vref_rt) Vvref_rt dec 10 10k 1g
let noise_hold_uv = onoise_total * 1e6
echo "noise_hold_uv = $&noise_hold_uv"
.endc
.end
