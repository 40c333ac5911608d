* ============================================================================
* phases.spice  Channel copies held in each feedback phase
* ============================================================================
* Five copies of the channel, one for each feedback phase, each with its own
* reference source so that they cannot couple. Each loop is broken at the
* OTA's sense port by a 0 V probe and a current probe, both idle unless a
* bench sets their AC level. At each break, sense_PHASE is the OTA input and
* fb_PHASE the feedback side (the summing node in or the readout node x). The capacitive phases get a 1 Gohm DC path so
* that their operating point exists.

.include circuits/channel.spice
.include benches/photodetector.spice

Vdd   vdd 0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}

* ----------------------------------------------------------------------------
* Integrator, reset phase (follower)
* ----------------------------------------------------------------------------
Vvref_ir   vref_ir_source 0 DC 0.45 AC 0
Rvref_ir   vref_ir_source vref_ir 1k
Xchannel_ir vdd 0 fb_ir sense_ir x_ir x_ir vref_ir low high high low
+           vint_ir ro_out_ir out_ir channel_open
Vprobe_ir  sense_ir fb_ir DC 0 AC 0
Iprobe_ir  0 sense_ir DC 0 AC 0
Xdet_ir    fb_ir 0 0 photodetector dark=0
Cadc_ir    out_ir vref_ir 1p

* ----------------------------------------------------------------------------
* Integrator, integrate phase
* ----------------------------------------------------------------------------
Vvref_ii   vref_ii_source 0 DC 0.45 AC 0
Rvref_ii   vref_ii_source vref_ii 1k
Xchannel_ii vdd 0 fb_ii sense_ii x_ii x_ii vref_ii low low high low
+           vint_ii ro_out_ii out_ii channel_open
Vprobe_ii  sense_ii fb_ii DC 0 AC 0
Iprobe_ii  0 sense_ii DC 0 AC 0
Xdet_ii    fb_ii 0 0 photodetector dark=0
Cadc_ii    out_ii vref_ii 1p
Rdc_ii     vint_ii fb_ii 1G

* ----------------------------------------------------------------------------
* Readout, zero phase (follower)
* ----------------------------------------------------------------------------
Vvref_rz   vref_rz_source 0 DC 0.45 AC 0
Rvref_rz   vref_rz_source vref_rz 1k
Xchannel_rz vdd 0 in_rz in_rz fb_rz sense_rz vref_rz low high high low
+           vint_rz ro_out_rz out_rz channel_open
Vprobe_rz  sense_rz fb_rz DC 0 AC 0
Iprobe_rz  0 sense_rz DC 0 AC 0
Xdet_rz    in_rz 0 0 photodetector dark=0
Cadc_rz    out_rz vref_rz 1p

* ----------------------------------------------------------------------------
* Readout, transfer phase with the hold capacitor tracking
* ----------------------------------------------------------------------------
Vvref_rt   vref_rt_source 0 DC 0.45 AC 0
Rvref_rt   vref_rt_source vref_rt 1k
Xchannel_rt vdd 0 in_rt in_rt fb_rt sense_rt vref_rt low high low high
+           vint_rt ro_out_rt out_rt channel_open
Vprobe_rt  sense_rt fb_rt DC 0 AC 0
Iprobe_rt  0 sense_rt DC 0 AC 0
Xdet_rt    in_rt 0 0 photodetector dark=0
Cadc_rt    out_rt vref_rt 1p
Rdc_rt     fb_rt ro_out_rt 1G
Rdc_p_rt   xchannel_rt.xreadout.p vref_rt 1G


* ----------------------------------------------------------------------------
* Readout, transfer phase with the hold capacitor open
* ----------------------------------------------------------------------------
Vvref_ru   vref_ru_source 0 DC 0.45 AC 0
Rvref_ru   vref_ru_source vref_ru 1k
Xchannel_ru vdd 0 in_ru in_ru fb_ru sense_ru vref_ru low high low low
+           vint_ru ro_out_ru out_ru channel_open
Vprobe_ru  sense_ru fb_ru DC 0 AC 0
Iprobe_ru  0 sense_ru DC 0 AC 0
Xdet_ru    in_ru 0 0 photodetector dark=0
Cadc_ru    out_ru vref_ru 1p
Rdc_ru     fb_ru ro_out_ru 1G
Rdc_p_ru   xchannel_ru.xreadout.p vref_ru 1G
