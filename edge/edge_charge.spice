Column front end edge charge run
* ============================================================================
* edge_charge.spice  Off-switch leakage while ro_out dips, one frame
* ============================================================================
* Wake and one frame at 10 nA, where ro_out falls furthest when zero rises.
* power_down is released at 5 us and the frame runs from 9 to 73 us.
.param dark_on = 1
.include benches/fixture.spice

Vrun   run_source 0 PWL(0 0 2.5u 0 2.505u {vdd})
Vlight light 0 10

* ----------------------------------------------------------------------------
* Switches on the floating nodes
* ----------------------------------------------------------------------------
* x and p float from the fall of zero to its rise, out from the opening of
* the top switch to the end of the frame.
.save v(ro_out) v(out) v(vref) v(power_down) v(reset_integrator) v(xchannel.x) v(xchannel.xcore.xreadout.p)
+ v(xchannel.xcore.xreadout.phi_z1) v(xchannel.xcore.xhold.phi_top)
+ v(xchannel.xcore.xhold.top_in)
+ @m.xchannel.xcore.xreadout.xsxo.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xchannel.xcore.xreadout.xsxo.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xchannel.xcore.xreadout.xsp.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xchannel.xcore.xreadout.xsp.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xchannel.xcore.xhold.xstopn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xchannel.xcore.xhold.xstopn.msky130_fd_pr__nfet_01v8_lvt[ibd]

.control
set wr_singlescale
set wr_vecnames
tran 10n 74u 0 50n
let ro_out = v(ro_out)
let out = v(out) - v(vref)
let phi_z1 = v(xchannel.xcore.xreadout.phi_z1)
let phi_top = v(xchannel.xcore.xhold.phi_top)
let x_id = @m.xchannel.xcore.xreadout.xsxo.msky130_fd_pr__nfet_01v8_lvt[id]
let x_ibd = @m.xchannel.xcore.xreadout.xsxo.msky130_fd_pr__nfet_01v8_lvt[ibd]
let p_id = @m.xchannel.xcore.xreadout.xsp.msky130_fd_pr__nfet_01v8_lvt[id]
let p_ibd = @m.xchannel.xcore.xreadout.xsp.msky130_fd_pr__nfet_01v8_lvt[ibd]
let out_id = @m.xchannel.xcore.xhold.xstopn.msky130_fd_pr__nfet_01v8_lvt[id]
let out_ibd = @m.xchannel.xcore.xhold.xstopn.msky130_fd_pr__nfet_01v8_lvt[ibd]
wrdata edge_charge.dat v(power_down) v(reset_integrator) ro_out out phi_z1 phi_top x_id x_ibd p_id p_ibd out_id out_ibd
.endc
.end
