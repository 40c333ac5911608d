* ============================================================================
* readout.spice  Switched-capacitor differential-to-single-ended stage
* ============================================================================

.include ota.spice

.subckt readout vdd vss vint vsum vref ro_out x x_sense ibias power_down zero

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
Xota      vdd vss p x_sense ro_out ibias power_down ota

* ----------------------------------------------------------------------------
* Unit capacitors
* ----------------------------------------------------------------------------
* 22.2 um square is 1.00 pF at tt
* top plates on the floating nodes x and p, bottom plates on driven nodes
* each ratio capacitor is two units of half width, placed in common
* centroid with its partner (Csa with C2a, Csb with C2b)
XCsa1     x      a      sky130_fd_pr__cap_mim_m3_1 w=11.1 l=22.2
XCsa2     x      a      sky130_fd_pr__cap_mim_m3_1 w=11.1 l=22.2
XC2a1     x      c      sky130_fd_pr__cap_mim_m3_1 w=11.1 l=22.2
XC2a2     x      c      sky130_fd_pr__cap_mim_m3_1 w=11.1 l=22.2
XCsb1     p      b      sky130_fd_pr__cap_mim_m3_1 w=11.1 l=22.2
XCsb2     p      b      sky130_fd_pr__cap_mim_m3_1 w=11.1 l=22.2
XC2b1     p      vref   sky130_fd_pr__cap_mim_m3_1 w=11.1 l=22.2
XC2b2     p      vref   sky130_fd_pr__cap_mim_m3_1 w=11.1 l=22.2

* ----------------------------------------------------------------------------
* Track switches (zero high)
* ----------------------------------------------------------------------------
* S_xo and S_p are identical and open on one edge, so their charge on x
* and p is common mode and cancels in the output.
XSxo      x      phi_z1   ro_out vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSp       p      phi_z1   vref   vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vint swings to 1.2 V, so a transmission gate
XSan      a      phi_z2   vint   vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSap      a      phi_z2_b vint   vdd sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XSb       b      phi_z2   vsum   vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* c falls by up to 0.6 V when track resumes, so it returns through
* 250 kohm for the same reason as a in transfer
XSc       c      phi_z2   c_slow vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRc       c_slow vref     vss        sky130_fd_pr__res_high_po_0p35 l=250

* ----------------------------------------------------------------------------
* Transfer switches (zero low)
* ----------------------------------------------------------------------------
* a falls by up to 0.6 V at transfer start. The 500 kohm resistor keeps the
* charge current from Csa near 1.2 uA, well under the 4 uA the OTA can
* source, so x holds. Time constant 0.5 us against 10 us of transfer.
XSa2      a      phi_t    a_slow vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRa2      a_slow vref     vss        sky130_fd_pr__res_high_po_0p35 l=500
XSb2      b      phi_t    vref   vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* ro_out swings to 1.1 V, so a transmission gate
XSc2n     c      phi_t    ro_out vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XSc2p     c      phi_t_b  ro_out vdd sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Transfer compensation
* ----------------------------------------------------------------------------
* With a on its 500 kohm path, Csa no longer loads x above a few hundred kHz
* and the transfer loop is a follower with almost no load. Ccomp loads ro_out
* in transfer only, and is returned to vref through the c resistor in track.
XCcomp    comp   vref     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XScmpn    comp   phi_t    ro_out vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XScmpp    comp   phi_t_b  ro_out vdd sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XScmpr    comp   phi_z2   c_slow vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Phase logic
* ----------------------------------------------------------------------------
* input buffer
XLbn      zero_b zero     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLbp      zero_b zero     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLzn      z      zero_b   vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLzp      z      zero_b   vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* delay taps d1, d2, d3, a few ns each
XD1an     d1_1   z        vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1ap     d1_1   z        vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2    nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1bn     d1_2   d1_1     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1bp     d1_2   d1_1     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2    nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1cn     d1_3   d1_2     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1cp     d1_3   d1_2     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1dn     d1     d1_3     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1dp     d1     d1_3     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2an     d2_1   d1       vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2ap     d2_1   d1       vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2    nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2bn     d2_2   d2_1     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2bp     d2_2   d2_1     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2    nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2cn     d2_3   d2_2     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2cp     d2_3   d2_2     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2dn     d2     d2_3     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2dp     d2     d2_3     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3an     d3_1   d2       vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3ap     d3_1   d2       vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2    nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3bn     d3_2   d3_1     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3bp     d3_2   d3_1     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2    nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3cn     d3_3   d3_2     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3cp     d3_3   d3_2     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3dn     d3     d3_3     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3dp     d3     d3_3     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phi_z1 = z and d2 (S_xo, S_p)
XG1na     phi_z1_b z      g1     vss sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1nb     g1     d2       vss    vss sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1pa     phi_z1_b z      vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1pb     phi_z1_b d2     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1in     phi_z1 phi_z1_b vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1ip     phi_z1 phi_z1_b vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phi_z2 = d1 and d3 (S_a, S_b, S_c)
XG2na     phi_z2_b d1     g2     vss sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2nb     g2     d3       vss    vss sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2pa     phi_z2_b d1     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2pb     phi_z2_b d3     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2in     phi_z2 phi_z2_b vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2ip     phi_z2 phi_z2_b vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phi_t = not (z or d2) (S_a2, S_b2, S_c2)
XG3na     phi_t  z        vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG3nb     phi_t  d2       vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG3pa     g3     z        vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG3pb     phi_t  d2       g3     vdd sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG3in     phi_t_b phi_t   vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG3ip     phi_t_b phi_t   vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends readout
