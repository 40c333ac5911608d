* ============================================================================
* ota.spice  Folded-cascode OTA, PMOS input
* ============================================================================

.subckt ota vdd vss inp inn out ibias power_down

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* reference diode, 2 uA sunk by the bias block
XMPB   ibias   ibias      vdd    vdd   sky130_fd_pr__pfet_01v8_lvt W=2    L=2  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
* tail, 10 uA at 5x the reference
XMPT   tail    ibias      vdd    vdd   sky130_fd_pr__pfet_01v8_lvt W=10   L=2  nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
* sink gate, 1 uA into a 1/7 copy of the sink
XMPBN  vbn     ibias      vdd    vdd   sky130_fd_pr__pfet_01v8_lvt W=1    L=2  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNB   vbn     vbn        vss    vss   sky130_fd_pr__nfet_01v8     W=6    L=4  nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
* NMOS cascode gate, 0.5 uA
* long L lifts vcn so the sinks get 0.2 V of drain
XMPCN  vcn     ibias      vdd    vdd   sky130_fd_pr__pfet_01v8_lvt W=0.5  L=2  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMNCB  vcn     vcn        vss    vss   sky130_fd_pr__nfet_01v8     W=0.42 L=8  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* PMOS cascode gate, 0.5 uA
* sized to leave the mirror about 0.2 V of drain
XMNCP  vcp     vbn        vss    vss   sky130_fd_pr__nfet_01v8     W=3    L=4  nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58
XMPCB  vcp     vcp        vdd    vdd   sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 5 uA each, body on the tail
* Input gm is set by the ramp, because the 20 nA that the output delivers
* at full scale must cost well under 0.5 mV on in.
XM1    fold1   inp        tail   tail  sky130_fd_pr__pfet_01v8_lvt W=50   L=1  nf=1 ad=14.5  as=14.5  pd=100.58 ps=100.58
XM2    fold2   inn        tail   tail  sky130_fd_pr__pfet_01v8_lvt W=50   L=1  nf=1 ad=14.5  as=14.5  pd=100.58 ps=100.58

* ----------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ----------------------------------------------------------------------------
* 7 uA sinks, L=4 for output resistance
XMN1   fold1   vbn        vss    vss   sky130_fd_pr__nfet_01v8     W=42   L=4  nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
XMN2   fold2   vbn        vss    vss   sky130_fd_pr__nfet_01v8     W=42   L=4  nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
* 2 uA cascodes, L=2 for gain
XMNC1  mirror  vcn        fold1  vss   sky130_fd_pr__nfet_01v8     W=8    L=2  nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XMNC2  out     vcn        fold2  vss   sky130_fd_pr__nfet_01v8     W=8    L=2  nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Wide-swing PMOS mirror
* ----------------------------------------------------------------------------
* wide tops keep the drop near 0.2 V
XMP3   top1    mirror     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt W=16   L=2  nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
XMP4   top2    mirror     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt W=16   L=2  nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
XMPC3  mirror  vcp        top1   vdd   sky130_fd_pr__pfet_01v8_lvt W=16   L=2  nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
XMPC4  out     vcp        top2   vdd   sky130_fd_pr__pfet_01v8_lvt W=16   L=2  nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* inverter
XMINN  pdb     power_down vss    vss   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMINP  pdb     power_down vdd    vdd   sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* PMOS gates to vdd
XMSB   ibias   pdb        vdd    vdd   sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSCP  vcp     pdb        vdd    vdd   sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSM   mirror  pdb        vdd    vdd   sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* NMOS gates to vss
XMSBN  vbn     power_down vss    vss   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSCN  vcn     power_down vss    vss   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends ota
