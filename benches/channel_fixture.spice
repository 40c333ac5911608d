* ============================================================================
* channel_fixture.spice  Channel, detector, sources and ADC load
* ============================================================================
* The including deck adds the bench clock and a sequencer on clk, rst_n and
* run, drives run and light, and sets dark_on.

.include circuits/channel.spice
.include benches/photodetector.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
Vdd       vdd       0 {vdd}

* ----------------------------------------------------------------------------
* Reset and reference
* ----------------------------------------------------------------------------
Rclk   clk_source clk 1k
Vrst   rst_source 0 PWL(0 0 0.3u 0 0.305u {vdd})
Rrst   rst_source rst_n 1k
Rrun   run_source run 1k
Vvref  vref_source 0 0.45
Rvref  vref_source vref 1k

* ----------------------------------------------------------------------------
* Channel, detector and ADC load
* ----------------------------------------------------------------------------
Xchannel   vdd 0 in vref power_down reset_integrator zero sample vint ro_out
+          out channel

Xdetector  in 0 light photodetector dark={dark_on}

* Column ADC sampling capacitor
Cadc       out vref 1p
