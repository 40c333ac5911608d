* ============================================================================
* sequencer.spice  Sequencer co-simulation with output drivers
* ============================================================================
* The compiled sequencer runs in Icarus through d_cosim. Each output leaves
* through a two-inverter driver on kit devices, so the blocks see a real
* gate's edge and output resistance rather than the bridge's source.
.subckt sequencer_io vdd vss clk rst_n run power_down reset_integrator zero sample sample_valid

* Logic inputs
* One threshold for both levels: a timepoint inside a two-level band gives
* the unknown state, and 0-x-1 counts as two rising clock edges in Verilog.
Ain  [clk rst_n run] [clk_d rst_n_d run_d] bridge_in
.model bridge_in adc_bridge in_low = {0.5 * vdd} in_high = {0.5 * vdd}

* Sequencer
Aseq [clk_d rst_n_d run_d] [pd_d ri_d zero_d sample_d valid_d] sequencer_vvp
.model sequencer_vvp d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/sequencer.vvp"]

* Logic outputs
Aout [pd_d ri_d zero_d sample_d valid_d] [pd_a ri_a zero_a sample_a valid_a] bridge_out
.model bridge_out dac_bridge out_low = 0 out_high = {vdd} t_rise = 2n t_fall = 2n

* Output drivers
Xdrv_pd     vdd vss pd_a     power_down       driver
Xdrv_ri     vdd vss ri_a     reset_integrator driver
Xdrv_zero   vdd vss zero_a   zero             driver
Xdrv_sample vdd vss sample_a sample           driver
Xdrv_valid  vdd vss valid_a  sample_valid     driver
.ends sequencer_io

* Two inverters, about the strength of a standard-cell buf_1
.subckt driver vdd vss a y
XMn1 mid a   vss vss sky130_fd_pr__nfet_01v8     W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp1 mid a   vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 y   mid vss vss sky130_fd_pr__nfet_01v8     W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp2 y   mid vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver
