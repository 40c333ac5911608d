Column front end stability bench
* ============================================================================
* stability.spice  Loop gain of each OTA in each phase, Tian's method
* ============================================================================
* probe_b is the OTA input side of each break, probe_a the feedback side.
.include benches/phases.spice

.control
set wr_singlescale
set wr_vecnames

* Operating point of each OTA output
op
let supply_v           = v(vdd)
let out_integrator_reset_v     = v(vint_ir)
let out_integrator_integrate_v = v(vint_ii)
let out_readout_zero_v         = v(ro_out_rz)
let out_readout_transfer_v     = v(ro_out_rt)
let out_readout_unloaded_v     = v(ro_out_ru)
echo "supply_v = $&supply_v"
echo "out_integrator_reset_v = $&out_integrator_reset_v"
echo "out_integrator_integrate_v = $&out_integrator_integrate_v"
echo "out_readout_zero_v = $&out_readout_zero_v"
echo "out_readout_transfer_v = $&out_readout_transfer_v"
echo "out_readout_unloaded_v = $&out_readout_unloaded_v"

* Voltage injection
alter @Vprobe_ir[acmag] = 1
alter @Vprobe_ii[acmag] = 1
alter @Vprobe_rz[acmag] = 1
alter @Vprobe_rt[acmag] = 1
alter @Vprobe_ru[acmag] = 1
ac dec 20 10 1g
let probe_a = v(in_ir)
let probe_b = v(in_sense_ir)
wrdata integrator_reset_v.dat probe_a probe_b
let probe_a = v(in_ii)
let probe_b = v(in_sense_ii)
wrdata integrator_integrate_v.dat probe_a probe_b
let probe_a = v(x_rz)
let probe_b = v(x_sense_rz)
wrdata readout_zero_v.dat probe_a probe_b
let probe_a = v(x_rt)
let probe_b = v(x_sense_rt)
wrdata readout_transfer_v.dat probe_a probe_b
let probe_a = v(x_ru)
let probe_b = v(x_sense_ru)
wrdata readout_unloaded_v.dat probe_a probe_b

* Current injection
alter @Vprobe_ir[acmag] = 0
alter @Vprobe_ii[acmag] = 0
alter @Vprobe_rz[acmag] = 0
alter @Vprobe_rt[acmag] = 0
alter @Vprobe_ru[acmag] = 0
alter @Iprobe_ir[acmag] = 1
alter @Iprobe_ii[acmag] = 1
alter @Iprobe_rz[acmag] = 1
alter @Iprobe_rt[acmag] = 1
alter @Iprobe_ru[acmag] = 1
ac dec 20 10 1g
let probe_i = i(Vprobe_ir)
wrdata integrator_reset_i.dat probe_i
let probe_i = i(Vprobe_ii)
wrdata integrator_integrate_i.dat probe_i
let probe_i = i(Vprobe_rz)
wrdata readout_zero_i.dat probe_i
let probe_i = i(Vprobe_rt)
wrdata readout_transfer_i.dat probe_i
let probe_i = i(Vprobe_ru)
wrdata readout_unloaded_i.dat probe_i
.endc
.end
