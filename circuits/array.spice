* ============================================================================
* array.spice  16-channel column array with shared bias and phases
* ============================================================================

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
* The channel's blocks joined as in channel.spice, with the bias taken out.
.subckt column vdd vss in vref power_down reset_integrator zero sample
+ ibias_int ibias_readout out
Xintegrator vdd vss in in vint vref ibias_int power_down reset_integrator
+           integrator
Xreadout    vdd vss vint in vref ro_out x x ibias_readout power_down zero
+           readout
Xhold       vdd vss ro_out out vref sample sample_hold
.ends column

* ----------------------------------------------------------------------------
* Column with its share of the shared lines
* ----------------------------------------------------------------------------
* Estimated wire loads until the array is drawn, one 120 um pitch each.
* Rails: 0.9 ohm a pitch puts the far column 5 mV off the pins at 40 uA a
* column. vref: strapped, 20 ohm end to end. Phases: 150 ohm and 0.5 pF
* across the array. Bias lines: 0.2 pF each, shielded to vss.
.subckt column_slice vdd_left vss_left vref_left power_down_left
+ reset_integrator_left zero_left sample_left
+ vdd vss vref power_down reset_integrator zero sample
+ in out ibias_int ibias_readout
Rwire_vdd              vdd_left              vdd              0.9
Rwire_vss              vss_left              vss              0.9
Rwire_vref             vref_left             vref             1.25
Rwire_power_down       power_down_left       power_down       9.375
Rwire_reset_integrator reset_integrator_left reset_integrator 9.375
Rwire_zero             zero_left             zero             9.375
Rwire_sample           sample_left           sample           9.375
Cwire_vref             vref                  vss              20f
Cwire_power_down       power_down            vss              31.25f
Cwire_reset_integrator reset_integrator      vss              31.25f
Cwire_zero             zero                  vss              31.25f
Cwire_sample           sample                vss              31.25f
Cwire_ibias_int        ibias_int             vss              0.2p
Cwire_ibias_readout    ibias_readout         vss              0.2p

Xcolumn vdd vss in vref power_down reset_integrator zero sample ibias_int
+       ibias_readout out column
.ends column_slice

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
.subckt array vdd vss vref power_down_in reset_integrator_in zero_in sample_in
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ out14 out15

* Left end
Xdrivers vdd vss power_down_in reset_integrator_in zero_in sample_in
+        power_down reset_integrator zero sample phase_drivers

Xbias    vdd vss power_down ref_int ref_readout bias

Xsinks   vdd vss power_down ref_int ref_readout
+        ibias_int0 ibias_int1 ibias_int2 ibias_int3 ibias_int4 ibias_int5
+        ibias_int6 ibias_int7 ibias_int8 ibias_int9 ibias_int10 ibias_int11
+        ibias_int12 ibias_int13 ibias_int14 ibias_int15
+        ibias_readout0 ibias_readout1 ibias_readout2 ibias_readout3
+        ibias_readout4 ibias_readout5 ibias_readout6 ibias_readout7
+        ibias_readout8 ibias_readout9 ibias_readout10 ibias_readout11
+        ibias_readout12 ibias_readout13 ibias_readout14 ibias_readout15
+        bias_sinks

* Columns, left to right
Xcolumn0  vdd vss vref power_down reset_integrator zero sample
+          vdd0 vss0 vref0 power_down0 reset_integrator0 zero0 sample0
+          in0 out0 ibias_int0 ibias_readout0 column_slice
Xcolumn1  vdd0 vss0 vref0 power_down0 reset_integrator0 zero0 sample0
+          vdd1 vss1 vref1 power_down1 reset_integrator1 zero1 sample1
+          in1 out1 ibias_int1 ibias_readout1 column_slice
Xcolumn2  vdd1 vss1 vref1 power_down1 reset_integrator1 zero1 sample1
+          vdd2 vss2 vref2 power_down2 reset_integrator2 zero2 sample2
+          in2 out2 ibias_int2 ibias_readout2 column_slice
Xcolumn3  vdd2 vss2 vref2 power_down2 reset_integrator2 zero2 sample2
+          vdd3 vss3 vref3 power_down3 reset_integrator3 zero3 sample3
+          in3 out3 ibias_int3 ibias_readout3 column_slice
Xcolumn4  vdd3 vss3 vref3 power_down3 reset_integrator3 zero3 sample3
+          vdd4 vss4 vref4 power_down4 reset_integrator4 zero4 sample4
+          in4 out4 ibias_int4 ibias_readout4 column_slice
Xcolumn5  vdd4 vss4 vref4 power_down4 reset_integrator4 zero4 sample4
+          vdd5 vss5 vref5 power_down5 reset_integrator5 zero5 sample5
+          in5 out5 ibias_int5 ibias_readout5 column_slice
Xcolumn6  vdd5 vss5 vref5 power_down5 reset_integrator5 zero5 sample5
+          vdd6 vss6 vref6 power_down6 reset_integrator6 zero6 sample6
+          in6 out6 ibias_int6 ibias_readout6 column_slice
Xcolumn7  vdd6 vss6 vref6 power_down6 reset_integrator6 zero6 sample6
+          vdd7 vss7 vref7 power_down7 reset_integrator7 zero7 sample7
+          in7 out7 ibias_int7 ibias_readout7 column_slice
Xcolumn8  vdd7 vss7 vref7 power_down7 reset_integrator7 zero7 sample7
+          vdd8 vss8 vref8 power_down8 reset_integrator8 zero8 sample8
+          in8 out8 ibias_int8 ibias_readout8 column_slice
Xcolumn9  vdd8 vss8 vref8 power_down8 reset_integrator8 zero8 sample8
+          vdd9 vss9 vref9 power_down9 reset_integrator9 zero9 sample9
+          in9 out9 ibias_int9 ibias_readout9 column_slice
Xcolumn10 vdd9 vss9 vref9 power_down9 reset_integrator9 zero9 sample9
+          vdd10 vss10 vref10 power_down10 reset_integrator10 zero10 sample10
+          in10 out10 ibias_int10 ibias_readout10 column_slice
Xcolumn11 vdd10 vss10 vref10 power_down10 reset_integrator10 zero10 sample10
+          vdd11 vss11 vref11 power_down11 reset_integrator11 zero11 sample11
+          in11 out11 ibias_int11 ibias_readout11 column_slice
Xcolumn12 vdd11 vss11 vref11 power_down11 reset_integrator11 zero11 sample11
+          vdd12 vss12 vref12 power_down12 reset_integrator12 zero12 sample12
+          in12 out12 ibias_int12 ibias_readout12 column_slice
Xcolumn13 vdd12 vss12 vref12 power_down12 reset_integrator12 zero12 sample12
+          vdd13 vss13 vref13 power_down13 reset_integrator13 zero13 sample13
+          in13 out13 ibias_int13 ibias_readout13 column_slice
Xcolumn14 vdd13 vss13 vref13 power_down13 reset_integrator13 zero13 sample13
+          vdd14 vss14 vref14 power_down14 reset_integrator14 zero14 sample14
+          in14 out14 ibias_int14 ibias_readout14 column_slice
Xcolumn15 vdd14 vss14 vref14 power_down14 reset_integrator14 zero14 sample14
+          vdd15 vss15 vref15 power_down15 reset_integrator15 zero15 sample15
+          in15 out15 ibias_int15 ibias_readout15 column_slice
.ends array
