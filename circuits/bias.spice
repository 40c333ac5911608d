* ============================================================================
* bias.spice  Beta-multiplier bias with start-up
* ============================================================================

.subckt bias vdd vss power_down ibias_int ibias_readout

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
XIN    power_down_b power_down   vss   vss sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP    power_down_b power_down   vdd   vdd sky130_fd_pr__pfet_01v8_hvt  W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------
* PMOS mirror
* lvt keeps the K side in saturation at 1.62 V; L=4 for output resistance.
* Each side is two halves, drawn ABBA.
XM3A   pbias        pbias        vdd   vdd sky130_fd_pr__pfet_01v8_lvt  W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XM3B   pbias        pbias        vdd   vdd sky130_fd_pr__pfet_01v8_lvt  W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XM4A   nbias        pbias        vdd   vdd sky130_fd_pr__pfet_01v8_lvt  W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XM4B   nbias        pbias        vdd   vdd sky130_fd_pr__pfet_01v8_lvt  W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* unit diode
* 1 uA at about 0.1 V overdrive, so the output sinks stay saturated below 0.5 V
XM1    nbias        nbias        vss   vss sky130_fd_pr__nfet_01v8      W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* K=2 side
* These are lvt, so the resistor also carries the threshold step between the
* two flavours. It is flat over temperature and halves the spread over corners
* of a plain constant-gm core (-25/+35% to about -19/+19%).
XM2A   pbias        nbias        deg   vss sky130_fd_pr__nfet_01v8_lvt  W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XM2B   pbias        nbias        deg   vss sky130_fd_pr__nfet_01v8_lvt  W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* degeneration resistor
* about 140 kohm in four segments, sets 0.98 uA a branch at tt
XR1    deg          res1         vss       sky130_fd_pr__res_high_po_0p69 l=73
XR2    res1         res2         vss       sky130_fd_pr__res_high_po_0p69 l=73
XR3    res2         res3         vss       sky130_fd_pr__res_high_po_0p69 l=73
XR4    res3         vss          vss       sky130_fd_pr__res_high_po_0p69 l=73

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* kick pull-up
* two long devices in series hold it near 0.25 uA; off in power-down
XS1A   pull         power_down   vdd   vdd sky130_fd_pr__pfet_01v8      W=0.42 L=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1B   kick         power_down   pull  vdd sky130_fd_pr__pfet_01v8      W=0.42 L=20   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick sense
* sinks about 4 uA once the core runs, so kick falls below 20 mV
XS2    kick         nbias        vss   vss sky130_fd_pr__nfet_01v8      W=2    L=1    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* injector
* pulls pbias down and nbias up while kick is high; Vgs is -0.65 V once running
XS3    pbias        kick         nbias vss sky130_fd_pr__nfet_01v8      W=1    L=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* kick clamp
XS4    kick         power_down   vss   vss sky130_fd_pr__nfet_01v8      W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
XP1    pbias        power_down_b vdd   vdd sky130_fd_pr__pfet_01v8      W=1    L=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XP2    nbias        power_down   vss   vss sky130_fd_pr__nfet_01v8      W=1    L=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Output sinks
* ----------------------------------------------------------------------------
* two units of M1 each for 2 uA
XOI1   ibias_int     nbias       vss   vss sky130_fd_pr__nfet_01v8      W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XOI2   ibias_int     nbias       vss   vss sky130_fd_pr__nfet_01v8      W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XOR1   ibias_readout nbias       vss   vss sky130_fd_pr__nfet_01v8      W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XOR2   ibias_readout nbias       vss   vss sky130_fd_pr__nfet_01v8      W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

.ends bias
