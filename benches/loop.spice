Integrator loop gain bench
* ============================================================================
* loop.spice  Integrator OTA loops alone, Tian's method
* ============================================================================
* Two copies of the integrator, one held in reset and one integrating, each
* opened at in_sense. Each carries its detector capacitance on in and the
* readout's tracking capacitors on vint and in, where the readout loads it.

.include benches/photodetector.spice

Vdd   vdd 0 {vdd}
Vlow  low 0 0
Vhigh high 0 {vdd}

* ----------------------------------------------------------------------------
* Reset phase (follower)
* ----------------------------------------------------------------------------
Vvref_ir    vref_ir_source 0 DC 0.45 AC 0
Rvref_ir    vref_ir_source vref_ir 1k
Ibias_ir    ibias_ir 0 2u
Xint_ir     vdd 0 fb_ir sense_ir vint_ir vref_ir ibias_ir low high integrator
Vprobe_ir   sense_ir fb_ir DC 0 AC 0
Iprobe_ir   0 sense_ir DC 0 AC 0
Xdet_ir     fb_ir 0 0 photodetector dark=0
XCsa_ir     vint_ir vref_ir sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCsb_ir     fb_ir   vref_ir sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* ----------------------------------------------------------------------------
* Integrate phase
* ----------------------------------------------------------------------------
* 1 Gohm across Cint gives the capacitive loop an operating point
Vvref_ii    vref_ii_source 0 DC 0.45 AC 0
Rvref_ii    vref_ii_source vref_ii 1k
Ibias_ii    ibias_ii 0 2u
Xint_ii     vdd 0 fb_ii sense_ii vint_ii vref_ii ibias_ii low low integrator
Vprobe_ii   sense_ii fb_ii DC 0 AC 0
Iprobe_ii   0 sense_ii DC 0 AC 0
Xdet_ii     fb_ii 0 0 photodetector dark=0
XCsa_ii     vint_ii vref_ii sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCsb_ii     fb_ii   vref_ii sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
Rdc_ii      vint_ii fb_ii 1G

.control
set wr_singlescale
set wr_vecnames
set phases = ( ir ii )

* Operating point of each OTA output
op
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
let output = v(vint_ir)
echo "out_integrator_reset_v = $&output"
let output = v(vint_ii)
echo "out_integrator_integrate_v = $&output"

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
