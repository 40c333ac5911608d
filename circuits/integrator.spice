* ============================================================================
* integrator.spice  Photocurrent integrator with reset and clamp
* ============================================================================

.include ota.spice

.subckt integrator vdd vss in in_sense vint vref ibias power_down
+ reset_integrator

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
Xota   vdd vss vref in_sense vint ibias power_down ota

* ----------------------------------------------------------------------------
* Integrating capacitor
* ----------------------------------------------------------------------------
* top plate (c0) on in; 2 fF/um2 with 0.15 um edge growth gives 1.000 pF
XCint  in vint sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* ----------------------------------------------------------------------------
* Reset drivers
* ----------------------------------------------------------------------------
* reset_b is taken from the buffered gate so that the switch opens before the
* dummy closes.
XMIAN  reset_n  reset_integrator vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIAP  reset_n  reset_integrator vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIBN  reset    reset_n          vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBP  reset    reset_n          vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMICN  reset_b  reset            vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMICP  reset_b  reset            vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Reset switch and dummy
* ----------------------------------------------------------------------------
* W=2 keeps the switch-Cdet pole far above the reset loop crossover
XMR    vint     reset   in   vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Simulated split puts half of the switch charge on in, so the dummy is
* half size (release pedestal below 0.1 mV at every corner).
XMRD   in       reset_b in   vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Power-down clamp
* ----------------------------------------------------------------------------
XMC    in       power_down vref vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends integrator
