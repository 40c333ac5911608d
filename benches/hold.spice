Sample-and-hold linearity bench
* ============================================================================
* hold.spice  Drawn sample-and-hold alone over the ro_out range
* ============================================================================
* Six samples, each compressed from cycles 50 to 64 of a frame into 15 us.
* ro_out steps to its level at cycle 50 while out still holds the previous
* level, sample is high from cycle 51 to 60, ro_out returns to vref at
* cycle 61 as the readout goes back to track, and measure.py reads out -
* vref at cycle 63.5. The levels span 0 to 0.6 V above vref, because the
* held output reaches 600 mV at 10 nA with dark current at the fast corner.

* Readout output resistance in transfer, from an AC run of the extracted
* readout alone with a current injected at ro_out: 31.8 kohm at tt (30.0
* slow, 33.5 fast), flat to 100 kHz and 24.8 kohm at 300 kHz, near the
* tracking corner. The resistor is ideal because it stands for the OTA's
* closed loop.
.param rout = 32k
.param step = 0.12

Vdd       vdd           0 {vdd}
Vvref     vref_source   0 0.45
Rvref     vref_source   vref 1k

* ----------------------------------------------------------------------------
* Sample phase
* ----------------------------------------------------------------------------
Vsample   sample_source 0 PULSE(0 {vdd} 3u 5n 5n 9u 15u)
Rsample   sample_source sample 1k

* ----------------------------------------------------------------------------
* Readout output
* ----------------------------------------------------------------------------
Vro_out   ro_out_source 0 PWL(0 0.45
+ 17u 0.45  17.005u {0.45 + 1 * step}  28u {0.45 + 1 * step}  28.005u 0.45
+ 32u 0.45  32.005u {0.45 + 2 * step}  43u {0.45 + 2 * step}  43.005u 0.45
+ 47u 0.45  47.005u {0.45 + 3 * step}  58u {0.45 + 3 * step}  58.005u 0.45
+ 62u 0.45  62.005u {0.45 + 4 * step}  73u {0.45 + 4 * step}  73.005u 0.45
+ 77u 0.45  77.005u {0.45 + 5 * step}  88u {0.45 + 5 * step}  88.005u 0.45)
Rro_out   ro_out_source ro_out_node {rout}

* ----------------------------------------------------------------------------
* Block and ADC load
* ----------------------------------------------------------------------------
Xhold     vdd 0 ro_out_node out vref sample sample_hold
Cadc      out vref 1p

.save v(out) v(vref) v(sample) v(ro_out_source) v(vref_source) v(ro_out_node)

.control
set wr_singlescale
set wr_vecnames
* The held values move by up to 0.004% of full scale between 10 ns and 5 ns
* steps, and by under 0.001% below 5 ns, so the step is held to 2 ns.
tran 2n 92u 0 2n
wrdata hold.dat v(out) v(vref) v(sample) v(ro_out_source) v(vref_source) v(ro_out_node)
.endc
.end
