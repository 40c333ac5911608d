* ============================================================================
* phase_drivers.spice  Tapered drivers of the array's phase lines
* ============================================================================

.subckt phase_drivers vdd vss power_down_in reset_integrator_in zero_in sample_in
+ power_down reset_integrator zero sample
Xpower_down       vdd vss power_down_in       power_down       phase_driver
Xreset_integrator vdd vss reset_integrator_in reset_integrator phase_driver
Xzero             vdd vss zero_in             zero             phase_driver
Xsample           vdd vss sample_in           sample           phase_driver
.ends phase_drivers

* ----------------------------------------------------------------------------
* One phase
* ----------------------------------------------------------------------------
* Four inverters, so the line follows its input. The extracted blocks and
* the line put about 2 pF on power_down (the bias's power-down gates alone
* are about 0.16 pF) and about 0.85 pF on each other line. Every PMOS is hvt,
* and the four chains leak about 1.2 nA at ff and 70 C.
.subckt phase_driver vdd vss a y
* input, minimum size, about 2 fF on the sequencer's output cell
XN1 s1 a  vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XP1 s1 a  vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
* taper of three a stage, PMOS 2.5 times the NMOS for the weaker hvt device
XN2 s2 s1 vss vss sky130_fd_pr__nfet_01v8     W=1.2  L=0.15 nf=1 ad=0.348  as=0.348  pd=2.98  ps=2.98
XP2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XN3 s3 s2 vss vss sky130_fd_pr__nfet_01v8     W=3.6  L=0.15 nf=2 ad=0.522  as=1.044  pd=4.18  ps=8.36
XP3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=9    L=0.15 nf=2 ad=1.305  as=2.61   pd=9.58  ps=19.16
* line driver, 1.9 ns at slow on the far column's slowest edge (power_down
* rising) against 10 ns. Wider would only add supply kick and leakage.
XN4 y  s3 vss vss sky130_fd_pr__nfet_01v8     W=10   L=0.15 nf=4 ad=1.45   as=2.175  pd=11.16 ps=16.74
XP4 y  s3 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=24   L=0.15 nf=4 ad=3.48   as=5.22   pd=25.16 ps=37.74
.ends phase_driver
