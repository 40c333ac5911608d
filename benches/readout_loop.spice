Readout loop gain bench
* ============================================================================
* readout_loop.spice  Readout OTA loops alone, Tian's method
* ============================================================================
* Two copies of the readout, one tracking and one in transfer, each opened
* at x_sense. Each drives the sample-and-hold with Cadc and is fed from a
* stand-in for the integrating integrator on vint and vsum.

.include circuits/sample_hold.spice
.include benches/photodetector.spice

Vdd   vdd 0 {vdd}
Vlow  low 0 0
Vhigh high 0 {vdd}

* ----------------------------------------------------------------------------
* Integrator stand-in
* ----------------------------------------------------------------------------
* An AC run of circuits/integrator.spice integrating into Cdet gave a flat
* 89 kohm at vint, 1/(gm beta), and 15 kohm at in, 1/gm, up to 1 MHz at tt
* (77 and 14.2 kohm slow, 103 and 15.6 kohm fast). Cint and Cdet set the
* roll-off above, within 10% of the run at the loop crossings. The corner
* spread moves the track margin by 0.5 degree at tt. The two resistors are
* ideal because they stand for the OTA's transconductance.
.param rvint = 89k
.param rvsum = 15k

* ----------------------------------------------------------------------------
* Track phase (follower)
* ----------------------------------------------------------------------------
Vvref_rk        vref_rk_source 0 DC 0.45 AC 0
Rvref_rk        vref_rk_source vref_rk 1k
Ibias_rk        ibias_rk 0 2u
Xreadout_rk     vdd 0 vint_rk vsum_rk vref_rk ro_out_rk fb_rk sense_rk ibias_rk
+               low high readout
Vprobe_rk       sense_rk fb_rk DC 0 AC 0
Iprobe_rk       0 sense_rk DC 0 AC 0

* integrator
Vintegrator_rk  integrator_rk 0 DC 0.45 AC 0
Rvint_rk        integrator_rk vint_rk {rvint}
Rvsum_rk        integrator_rk vsum_rk {rvsum}
XCint_rk        vsum_rk vint_rk sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
Xdet_rk         vsum_rk 0 0 photodetector dark=0

* sample-and-hold
Xhold_rk        vdd 0 ro_out_rk out_rk vref_rk high sample_hold
Cadc_rk         out_rk vref_rk 1p

* ----------------------------------------------------------------------------
* Transfer phase
* ----------------------------------------------------------------------------
* 1 Gohm across C2a and from p to vref gives the capacitive loop an
* operating point
Vvref_rt        vref_rt_source 0 DC 0.45 AC 0
Rvref_rt        vref_rt_source vref_rt 1k
Ibias_rt        ibias_rt 0 2u
Xreadout_rt     vdd 0 vint_rt vsum_rt vref_rt ro_out_rt fb_rt sense_rt ibias_rt
+               low low readout
Vprobe_rt       sense_rt fb_rt DC 0 AC 0
Iprobe_rt       0 sense_rt DC 0 AC 0
Rdc_rt          fb_rt ro_out_rt 1G
Rdc_p_rt        xreadout_rt.p vref_rt 1G

* integrator
Vintegrator_rt  integrator_rt 0 DC 0.45 AC 0
Rvint_rt        integrator_rt vint_rt {rvint}
Rvsum_rt        integrator_rt vsum_rt {rvsum}
XCint_rt        vsum_rt vint_rt sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
Xdet_rt         vsum_rt 0 0 photodetector dark=0

* sample-and-hold
Xhold_rt        vdd 0 ro_out_rt out_rt vref_rt high sample_hold
Cadc_rt         out_rt vref_rt 1p

.control
set wr_singlescale
set wr_vecnames
set phases = ( rk rt )

* Operating point of each OTA output
op
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
let output = v(ro_out_rk)
echo "out_readout_track_v = $&output"
let output = v(ro_out_rt)
echo "out_readout_transfer_v = $&output"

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
