* ============================================================================
* array_fixture.spice  Array, sequencer, detectors and ADC loads
* ============================================================================
* The including deck drives light_victim (channel 7) and light (the
* other 15) at 1 nA per volt. Run rises at 2.5 us and power_down is
* released at 5 us. Frames 1 to 3 start at 9, 73 and 137 us, frame 4 at
* 201 us, and the run stops just after it.
.include circuits/array.spice
.include benches/photodetector.spice
.include benches/sequencer.spice

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
* vdd through 1 ohm, so coupling through the supply counts, and vref from
* the 62.5 ohm source that the array's vref pin is specified for
Vdd       vdd_source  0          {vdd}
Rdd       vdd_source  vdd        1
Vvref     vref_source 0          0.45
Rvref     vref_source vref       62.5

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* Its own supply, so i(Vdd) is the array's current alone
Vdd_logic  vdd_logic  0 {vdd}
Vclk       clk_source 0 PULSE(0 {vdd} 1u 5n 5n 495n 1u)
Rclk       clk_source clk   1k
Vrst       rst_source 0 PWL(0 0 0.3u 0 0.305u {vdd})
Rrst       rst_source rst_n 1k
Vrun       run_source 0 PWL(0 0 2.5u 0 2.505u {vdd})
Rrun       run_source run   1k

Xsequencer vdd_logic 0 clk rst_n run power_down reset_integrator zero sample
+          sample_valid sequencer_io

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
Xarray vdd 0 vref power_down reset_integrator zero sample
+      in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+      out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12
+      out13 out14 out15 array

* ----------------------------------------------------------------------------
* Detectors and ADC loads
* ----------------------------------------------------------------------------

Xdetector0  in0  0 light        photodetector dark=0
Xdetector1  in1  0 light        photodetector dark=0
Xdetector2  in2  0 light        photodetector dark=0
Xdetector3  in3  0 light        photodetector dark=0
Xdetector4  in4  0 light        photodetector dark=0
Xdetector5  in5  0 light        photodetector dark=0
Xdetector6  in6  0 light        photodetector dark=0
Xdetector7  in7  0 light_victim photodetector dark=0
Xdetector8  in8  0 light        photodetector dark=0
Xdetector9  in9  0 light        photodetector dark=0
Xdetector10 in10 0 light        photodetector dark=0
Xdetector11 in11 0 light        photodetector dark=0
Xdetector12 in12 0 light        photodetector dark=0
Xdetector13 in13 0 light        photodetector dark=0
Xdetector14 in14 0 light        photodetector dark=0
Xdetector15 in15 0 light        photodetector dark=0

Cadc0       out0  vref 1p
Cadc1       out1  vref 1p
Cadc2       out2  vref 1p
Cadc3       out3  vref 1p
Cadc4       out4  vref 1p
Cadc5       out5  vref 1p
Cadc6       out6  vref 1p
Cadc7       out7  vref 1p
Cadc8       out8  vref 1p
Cadc9       out9  vref 1p
Cadc10      out10 vref 1p
Cadc11      out11 vref 1p
Cadc12      out12 vref 1p
Cadc13      out13 vref 1p
Cadc14      out14 vref 1p
Cadc15      out15 vref 1p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* KLU, which cuts the run more than twice against the default solver
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(in8) v(in9) v(in10) v(in11) v(in12) v(in13) v(in14) v(in15)
+ v(vref) v(power_down) v(xarray.power_down15) v(xarray.reset_integrator15)
+ v(xarray.zero15) v(xarray.sample15) i(Vdd)
* The print step alone would cap the time step at 10 ns and double the run
tran 10n 201.5u 0 50n
wrdata array_frames.dat v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
+ v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13)
+ v(out14) v(out15) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(in8) v(in9) v(in10) v(in11) v(in12) v(in13) v(in14) v(in15) v(vref)
+ v(power_down) v(xarray.power_down15) v(xarray.reset_integrator15)
+ v(xarray.zero15) v(xarray.sample15) i(Vdd)
.endc
