Column front end noise bench
* ============================================================================
* noise.spice  Sampled noise of each phase from .noise, an estimate
* ============================================================================
* ngspice has no periodic noise analysis. Each sampled noise is counted once,
* at the instant its node is left floating, from the phase copy that holds
* the circuit then. A probe node forms the charge frozen on that node as it
* reaches the held output, so noise that only moves charge inside the node
* cancels. Transfer noise on ro_out has no term of its own because the hold
* tracks it through 200 kohm and 3 pF, so the hold term holds it.
*
* Every band starts at 10 kHz. The integrator and readout OTAs are each
* sampled twice, 50 us and 10 us apart, so their noise below a few kHz
* cancels, and the 1 Gohm paths of the capacitive copies would add their own
* noise there. The 1 kohm vref sources are made noiseless because the
* reference's noise is not the channel's.
.include benches/phases.spice

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Ideal sources on probe nodes that load nothing. The gains marked set are
* written from the AC runs below.

* reset release: (vint - in) - (Cin/Cint) in - (Csb/Cint)(b - p), Cin set
Ereset_1   reset_1        0          vint_ir                 fb_ir                   1
Ereset_2   reset_2        reset_1    fb_ir                   0                       -1
Ereset     reset_probe    reset_2    xchannel_ir.xreadout.b  xchannel_ir.xreadout.p  -1

* end of integration: (a - b) + (c - vref) - gain_readout (x - p), gain set
Ezero_1    zero_1         0          xchannel_ii.xreadout.a  xchannel_ii.xreadout.b  1
Ezero_2    zero_2         zero_1     xchannel_ii.xreadout.c  vref_ii                 1
Ezero      zero_probe     zero_2     x_ii                    xchannel_ii.xreadout.p  -1

* top switch opening: (out - vref) - Ch/(Ch + Cadc) (bottom - vref), weight set
Ehold_1    hold_1         0          out_rt                  vref_rt                 1
Ehold      hold_probe     hold_1     xchannel_rt.xhold.bottom vref_rt                -1

.control
op
alter @rvref_ir[noisy] = 0
alter @rvref_ii[noisy] = 0
alter @rvref_rt[noisy] = 0

* ----------------------------------------------------------------------------
* Gains at this corner
* ----------------------------------------------------------------------------
* Cint from the current into the summing node; 1 Gohm is in the real part
alter @iprobe_ii[acmag] = 1
ac lin 1 1k 1k
let admittance = i(vprobe_ii) / (v(fb_ii) - v(vint_ii))
let cint = imag(admittance) / (2 * pi * frequency)
let noise_transimpedance_mohm = 50e-6 / cint / 1e6
echo "noise_transimpedance_mohm = $&noise_transimpedance_mohm"
alter @iprobe_ii[acmag] = 0

* Ch is two units of the Cint device; Cadc is the bench's 1 pF
let probe_gain = -2 * cint / (2 * cint + 1e-12)
alter @ehold[gain] = $&probe_gain

* noise gains from each OTA input; Csb is one unit of the Cint device
alter @vprobe_ii[acmag] = 1
alter @vprobe_rt[acmag] = 1
ac lin 1 10k 10k
let noise_cdet_gain = mag(v(vint_ii) - v(fb_ii))
let noise_readout_gain = mag(v(ro_out_rt) - v(vref_rt))
echo "noise_cdet_gain = $&noise_cdet_gain"
echo "noise_readout_gain = $&noise_readout_gain"
let probe_gain = 1 - noise_cdet_gain
alter @ereset_2[gain] = $&probe_gain
let probe_gain = -noise_readout_gain
alter @ezero[gain] = $&probe_gain
alter @vprobe_ii[acmag] = 0
alter @vprobe_rt[acmag] = 0

* ----------------------------------------------------------------------------
* Sampled noise, referred to the held output
* ----------------------------------------------------------------------------
* reset release, cycle 0
noise v(reset_probe) Vvref_ir dec 10 10k 1g
let noise_reset_release_uv = onoise_total * 1e6
echo "noise_reset_release_uv = $&noise_reset_release_uv"

* end of integration, cycle 50
noise v(zero_probe) Vvref_ii dec 10 10k 1g
let noise_integration_end_uv = onoise_total * 1e6
echo "noise_integration_end_uv = $&noise_integration_end_uv"

* top switch opening, cycle 60
noise v(hold_probe) Vvref_rt dec 10 10k 1g
let noise_hold_uv = onoise_total * 1e6
echo "noise_hold_uv = $&noise_hold_uv"
.endc
.end
