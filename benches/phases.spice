* ============================================================================
* phases.spice  Channel copies held in each feedback phase
* ============================================================================
* Five copies of the channel, one for each feedback phase, each with its own
* reference source so that they cannot couple. Each loop is broken at the
* OTA's sense port by a 0 V probe and a current probe, both idle unless a
* bench sets their AC level. The capacitive phases get a 1 Gohm DC path so
* that their operating point exists.

.include circuits/channel.spice

Vdd   vdd 0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}

* ----------------------------------------------------------------------------
* Integrator, reset phase (follower)
* ----------------------------------------------------------------------------
Vvref_ir   vref_ir_source 0 DC 0.45 AC 0
Rvref_ir   vref_ir_source vref_ir 1k
Xchannel_ir vdd 0 in_ir in_sense_ir x_ir x_ir vref_ir low high high low
+           vint_ir ro_out_ir out_ir channel_open
Vprobe_ir  in_sense_ir in_ir DC 0 AC 0
Iprobe_ir  0 in_sense_ir DC 0 AC 0
Cdet_ir    in_ir 0 5p
Cadc_ir    out_ir vref_ir 1p

* ----------------------------------------------------------------------------
* Integrator, integrate phase
* ----------------------------------------------------------------------------
Vvref_ii   vref_ii_source 0 DC 0.45 AC 0
Rvref_ii   vref_ii_source vref_ii 1k
Xchannel_ii vdd 0 in_ii in_sense_ii x_ii x_ii vref_ii low low high low
+           vint_ii ro_out_ii out_ii channel_open
Vprobe_ii  in_sense_ii in_ii DC 0 AC 0
Iprobe_ii  0 in_sense_ii DC 0 AC 0
Cdet_ii    in_ii 0 5p
Cadc_ii    out_ii vref_ii 1p
Rdc_ii     vint_ii in_ii 1G

* ----------------------------------------------------------------------------
* Readout, zero phase (follower)
* ----------------------------------------------------------------------------
Vvref_rz   vref_rz_source 0 DC 0.45 AC 0
Rvref_rz   vref_rz_source vref_rz 1k
Xchannel_rz vdd 0 in_rz in_rz x_rz x_sense_rz vref_rz low high high low
+           vint_rz ro_out_rz out_rz channel_open
Vprobe_rz  x_sense_rz x_rz DC 0 AC 0
Iprobe_rz  0 x_sense_rz DC 0 AC 0
Cdet_rz    in_rz 0 5p
Cadc_rz    out_rz vref_rz 1p

* ----------------------------------------------------------------------------
* Readout, transfer phase with the hold capacitor tracking
* ----------------------------------------------------------------------------
Vvref_rt   vref_rt_source 0 DC 0.45 AC 0
Rvref_rt   vref_rt_source vref_rt 1k
Xchannel_rt vdd 0 in_rt in_rt x_rt x_sense_rt vref_rt low high low high
+           vint_rt ro_out_rt out_rt channel_open
Vprobe_rt  x_sense_rt x_rt DC 0 AC 0
Iprobe_rt  0 x_sense_rt DC 0 AC 0
Cdet_rt    in_rt 0 5p
Cadc_rt    out_rt vref_rt 1p
Rdc_rt     x_rt ro_out_rt 1G
Rdc_p_rt   xchannel_rt.xreadout.p vref_rt 1G


* ----------------------------------------------------------------------------
* Readout, transfer phase with the hold capacitor open
* ----------------------------------------------------------------------------
Vvref_ru   vref_ru_source 0 DC 0.45 AC 0
Rvref_ru   vref_ru_source vref_ru 1k
Xchannel_ru vdd 0 in_ru in_ru x_ru x_sense_ru vref_ru low high low low
+           vint_ru ro_out_ru out_ru channel_open
Vprobe_ru  x_sense_ru x_ru DC 0 AC 0
Iprobe_ru  0 x_sense_ru DC 0 AC 0
Cdet_ru    in_ru 0 5p
Cadc_ru    out_ru vref_ru 1p
Rdc_ru     x_ru ro_out_ru 1G
Rdc_p_ru   xchannel_ru.xreadout.p vref_ru 1G
