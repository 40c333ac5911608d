Column front end edge charge run
* ============================================================================
* edge_charge.spice  Off-switch leakage while ro_out dips, one frame
* ============================================================================
* Wake and one frame at 10 nA, where ro_out falls furthest at the zero edges.
* power_down is released at 5 us and the frame runs from 9 to 73 us.
.param dark_on = 1
.include benches/fixture.spice

Vrun   run_source 0 PWL(0 0 2.5u 0 2.505u {vdd})
Vlight light 0 10

* ----------------------------------------------------------------------------
* Replicas of the off switches
* ----------------------------------------------------------------------------
* An extracted block's devices are renumbered, so their currents cannot be
* probed by name. Each off switch is copied here at its extracted size, with
* its terminals driven from the channel's own nodes through sensing sources,
* so the copy carries the same channel and junction currents and loads no
* node. x and p float from the fall of zero to its rise, out from the
* opening of the top switch to the end of the frame.
Ex_d       x_d      0 xchannel.x                     0 1
Ex_g       x_g      0 xchannel.xcore.xreadout.phi_z1 0 1
Ex_s       x_s      0 ro_out                         0 1
Xx_switch  x_d x_g x_s 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Ep_d       p_d      0 xchannel.xcore.xreadout.p      0 1
Ep_s       p_s      0 vref                           0 1
Xp_switch  p_d x_g p_s 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Eout_d     out_d    0 out                            0 1
Eout_g     out_g    0 xchannel.xcore.xhold.phi_top   0 1
Eout_s     out_s    0 xchannel.xcore.xhold.top_in    0 1
Xout_switch out_d out_g out_s 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(ro_out) v(out) v(vref) v(power_down) v(reset_integrator)
+ v(xchannel.xcore.xreadout.phi_z1) v(xchannel.xcore.xhold.phi_top)
+ @m.xx_switch.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xx_switch.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xp_switch.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xp_switch.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xout_switch.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xout_switch.msky130_fd_pr__nfet_01v8_lvt[ibd]

.control
set wr_singlescale
set wr_vecnames
tran 10n 74u 0 50n
let ro_out = v(ro_out)
let out = v(out) - v(vref)
let phi_z1 = v(xchannel.xcore.xreadout.phi_z1)
let phi_top = v(xchannel.xcore.xhold.phi_top)
let x_id = @m.xx_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let x_ibd = @m.xx_switch.msky130_fd_pr__nfet_01v8_lvt[ibd]
let p_id = @m.xp_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let p_ibd = @m.xp_switch.msky130_fd_pr__nfet_01v8_lvt[ibd]
let out_id = @m.xout_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let out_ibd = @m.xout_switch.msky130_fd_pr__nfet_01v8_lvt[ibd]
wrdata edge_charge.dat v(power_down) v(reset_integrator) ro_out out phi_z1 phi_top x_id x_ibd p_id p_ibd out_id out_ibd
.endc
.end
