Column front end stability bench
* ============================================================================
* stability.spice  Loop gain of each OTA in each phase, Tian's method
* ============================================================================
* Each loop file holds probe_a (feedback side) and probe_b (OTA input side)
* from the voltage run, or probe_i (the probe current) from the current run.
.include benches/phases.spice

.control
set wr_singlescale
set wr_vecnames
set phases = ( ir ii rz rt ru )

* Operating point of each OTA output
op
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
let output = v(vint_ir)
echo "out_integrator_reset_v = $&output"
let output = v(vint_ii)
echo "out_integrator_integrate_v = $&output"
let output = v(ro_out_rz)
echo "out_readout_zero_v = $&output"
let output = v(ro_out_rt)
echo "out_readout_transfer_v = $&output"
let output = v(ro_out_ru)
echo "out_readout_unloaded_v = $&output"

* Voltage injection
foreach phase $phases
  alter @vprobe_{$phase}[acmag] = 1
end
ac dec 20 10 1g
foreach phase $phases
  let probe_a = v(fb_{$phase})
  let probe_b = v(sense_{$phase})
  wrdata loop_{$phase}_v.dat probe_a probe_b
end

* Current injection
foreach phase $phases
  alter @vprobe_{$phase}[acmag] = 0
  alter @iprobe_{$phase}[acmag] = 1
end
ac dec 20 10 1g
foreach phase $phases
  let probe_i = i(vprobe_{$phase})
  wrdata loop_{$phase}_i.dat probe_i
end
.endc
.end
