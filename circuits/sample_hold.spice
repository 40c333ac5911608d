* ============================================================================
* sample_hold.spice  Bottom-plate sample-and-hold for the column ADC
* ============================================================================

.subckt sample_hold vdd vss ro_out out vref sample

* ----------------------------------------------------------------------------
* Hold capacitor
* ----------------------------------------------------------------------------
* two 1 pF units, top plates on out
XCh1      out    bottom   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCh2      out    bottom   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* bottom plate sits on vref, so NMOS alone
XSbot     bottom phi_bot  vref   vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ro_out can be 0.6 V from the held value when sample rises. The series
* 200 kohm keeps the charge current under what the readout OTA can source,
* so its capacitive loop holds x. Tracking time constant is about 0.65 us.
XRtop     ro_out top_in   vss        sky130_fd_pr__res_high_po_0p35 l=200

* top gate, NMOS and PMOS channel charge about equal near 0.75 V
XStopn    out    phi_top   top_in vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XStopp    out    phi_top_b top_in vdd sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* half-size dummies on out, driven in antiphase
XDmyn     out    phi_top_b out    vss sky130_fd_pr__nfet_01v8_lvt W=0.5  L=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XDmyp     out    phi_top   out    vdd sky130_fd_pr__pfet_01v8_lvt W=0.5  L=0.35 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Phase logic
* ----------------------------------------------------------------------------
* input buffer
XLbn      s_b    sample   vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLbp      s_b    sample   vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLsn      s      s_b      vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLsp      s      s_b      vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* delay taps d1 and d2, two long-channel inverters each for a few ns
XD1an     d1_b   s        vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1ap     d1_b   s        vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2    nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1bn     d1     d1_b     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1bp     d1     d1_b     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2    nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2an     d2_b   d1       vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2ap     d2_b   d1       vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2    nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2bn     d2     d2_b     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2bp     d2     d2_b     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=2    nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phi_bot = not (s_b and d2), low from the falling edge of sample until d2
XG1na     phi_bot s_b     g1     vss sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1nb     g1     d2       vss    vss sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1pa     phi_bot s_b     vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1pb     phi_bot d2      vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phi_top = s or d1
XG2na     phi_top_b s     vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2nb     phi_top_b d1    vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2pa     g2     s        vdd    vdd sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG2pb     phi_top_b d1    g2     vdd sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG2in     phi_top phi_top_b vss  vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2ip     phi_top phi_top_b vdd  vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends sample_hold
