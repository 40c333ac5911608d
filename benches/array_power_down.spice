Column array power-down current bench
* ============================================================================
* array_power_down.spice  Powered-down array with the routed sequencer
* ============================================================================
* rst_n is released at 0.3 us and run stays low. The reset synchronizer
* takes the clock edges of 1 and 2 us, after which the input gate holds the
* clock off. The mean supply current over the clock period from 2.5 to
* 3.5 us is the figure, and at ff the current is within 0.1% of its final
* value by 2.3 us.
.include circuits/array.spice
.include benches/photodetector.spice
.include benches/sequencer_routed.spice

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
* One supply through 1 ohm for the array and the sequencer, so i(Vdd)
* holds both
Vdd       vdd_source  0          {vdd}
Rdd       vdd_source  vdd        1
Vvref     vref_source 0          0.45
Rvref     vref_source vref       62.5

* ----------------------------------------------------------------------------
* Sequencer inputs
* ----------------------------------------------------------------------------
Rclk      clk_source  clk        1k
Vrst      rst_source  0          PWL(0 0 0.3u 0 0.305u {vdd})
Rrst      rst_source  rst_n      1k
Vrun      run_source  0          0
Rrun      run_source  run        1k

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
Vlight      light 0 0

Xdetector0  in0  0 light photodetector
Xdetector1  in1  0 light photodetector
Xdetector2  in2  0 light photodetector
Xdetector3  in3  0 light photodetector
Xdetector4  in4  0 light photodetector
Xdetector5  in5  0 light photodetector
Xdetector6  in6  0 light photodetector
Xdetector7  in7  0 light photodetector
Xdetector8  in8  0 light photodetector
Xdetector9  in9  0 light photodetector
Xdetector10 in10 0 light photodetector
Xdetector11 in11 0 light photodetector
Xdetector12 in12 0 light photodetector
Xdetector13 in13 0 light photodetector
Xdetector14 in14 0 light photodetector
Xdetector15 in15 0 light photodetector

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
* Gear, no device bypass and KLU, as in the channel's power-down bench
.options method=gear bypass=0 klu

.save v(power_down) v(run) v(xsequencer.clock_input) v(xarray.power_down15) i(Vdd)

.control
set wr_singlescale
set wr_vecnames
* Steps of 10 ns at most, as in the channel's bench, so that the stack
* nodes inside the kit's cells cannot drift
tran 10n 3.5u 0 10n
wrdata array_power_down.dat v(power_down) v(run) v(xsequencer.clock_input)
+ v(xarray.power_down15) i(Vdd)
.endc
.end
