* ============================================================================
* bias_sinks.spice  Array sink row, one 2 uA sink per OTA
* ============================================================================

.subckt bias_sinks vdd vss power_down ref_int ref_readout
+ ibias_int0 ibias_int1 ibias_int2 ibias_int3 ibias_int4 ibias_int5 ibias_int6 ibias_int7
+ ibias_int8 ibias_int9 ibias_int10 ibias_int11 ibias_int12 ibias_int13 ibias_int14 ibias_int15
+ ibias_readout0 ibias_readout1 ibias_readout2 ibias_readout3 ibias_readout4 ibias_readout5
+ ibias_readout6 ibias_readout7 ibias_readout8 ibias_readout9 ibias_readout10 ibias_readout11
+ ibias_readout12 ibias_readout13 ibias_readout14 ibias_readout15

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
XIN    power_down_b     power_down   vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP    power_down_b     power_down   vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Reference diodes
* ----------------------------------------------------------------------------
* Each takes one 2 uA output of the bias in place of an OTA's diode. The
* W/L of that diode keeps the bias's output sinks at their channel drain
* voltage. Four times its area, because a mismatch here moves all 32 loads.
XRA    ref_int          ref_int      vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XRB    ref_readout      ref_readout  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58

* row feed
* two units of each diode, 8 uA in all, which slews the 3 pF gate line of
* the row in about 0.3 us
XFA1   row              ref_int      vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XFA2   row              ref_int      vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XFB1   row              ref_readout  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XFB2   row              ref_readout  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Row diode
* ----------------------------------------------------------------------------
* four sink units, so each sink carries a quarter of the 8 uA
XD1    row              row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XD2    row              row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XD3    row              row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XD4    row              row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
* L=0.5 keeps their leakage off the row's nodes while running. The OTAs'
* own switches hold the bias lines at vdd.
XPA    ref_int          power_down_b vdd vdd sky130_fd_pr__pfet_01v8     W=1    L=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPB    ref_readout      power_down_b vdd vdd sky130_fd_pr__pfet_01v8     W=1    L=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPR    row              power_down   vss vss sky130_fd_pr__nfet_01v8     W=1    L=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* 2 uA at a Vdsat of 0.10 to 0.15 V, while the OTA's diode holds the drain
* at 0.77 V or more (slow). L=4 for output resistance. Separate instances,
* each with its own mismatch draw.
* Both mirrors of the row copy at a higher drain voltage than their diodes,
* so the loads run 1 to 4% above the bias's own outputs.
XSI0   ibias_int0       row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI1   ibias_int1       row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI2   ibias_int2       row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI3   ibias_int3       row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI4   ibias_int4       row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI5   ibias_int5       row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI6   ibias_int6       row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI7   ibias_int7       row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI8   ibias_int8       row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI9   ibias_int9       row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI10  ibias_int10      row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI11  ibias_int11      row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI12  ibias_int12      row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI13  ibias_int13      row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI14  ibias_int14      row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSI15  ibias_int15      row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR0   ibias_readout0   row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR1   ibias_readout1   row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR2   ibias_readout2   row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR3   ibias_readout3   row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR4   ibias_readout4   row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR5   ibias_readout5   row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR6   ibias_readout6   row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR7   ibias_readout7   row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR8   ibias_readout8   row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR9   ibias_readout9   row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR10  ibias_readout10  row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR11  ibias_readout11  row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR12  ibias_readout12  row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR13  ibias_readout13  row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR14  ibias_readout14  row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSR15  ibias_readout15  row          vss vss sky130_fd_pr__nfet_01v8     W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58

.ends bias_sinks
