Array bias start-up, power-down and wake
* ============================================================================
* array_startup.spice  Shared bias and sink row with 32 OTA loads
* ============================================================================
.include circuits/ota.spice

.param tramp  = 1u
.param tstart = 1u
.param tsleep = {tstart + tramp + 21u}
.param twake  = {tsleep + 5u}
.param tstop  = {twake + 8u}

.csparam tramp  = {tramp}
.csparam tstart = {tstart}
.csparam vlogic = {vdd}

* ----------------------------------------------------------------------------
* Supply ramp and power-down driver
* ----------------------------------------------------------------------------
Vdd            vdd          0              PWL(0 0 {tstart} 0 {tstart + tramp} {vdd})
Vmeas_bias     vdd          vdd_bias       0
Vmeas_row      vdd          vdd_row        0
Vmeas_row_vss  vss_row      0              0

Vpd            pd_drive     0              PWL(0 0 {tsleep} 0 {tsleep + 5n} {vdd} {twake} {vdd} {twake + 5n} 0)
Rpd            pd_drive     power_down     1k

Vvref          vref_source  0              0.45
Rvref          vref_source  vref           62.5

* ----------------------------------------------------------------------------
* Bias and sink row
* ----------------------------------------------------------------------------
Xbias             vdd_bias     0 power_down bias_int bias_readout bias
Vmeas_ref_int     ref_int      bias_int       0
Vmeas_ref_readout ref_readout  bias_readout   0

Xsinks vdd_row vss_row power_down ref_int ref_readout
+      ibias_int0 ibias_int1 ibias_int2 ibias_int3 ibias_int4 ibias_int5
+      ibias_int6 ibias_int7 ibias_int8 ibias_int9 ibias_int10 ibias_int11
+      ibias_int12 ibias_int13 ibias_int14 ibias_int15
+      ibias_readout0 ibias_readout1 ibias_readout2 ibias_readout3
+      ibias_readout4 ibias_readout5 ibias_readout6 ibias_readout7
+      ibias_readout8 ibias_readout9 ibias_readout10 ibias_readout11
+      ibias_readout12 ibias_readout13 ibias_readout14 ibias_readout15
+      bias_sinks

* ----------------------------------------------------------------------------
* OTA loads
* ----------------------------------------------------------------------------
* Whole OTAs as followers of vref, as in benches/startup.spice
Xota_int0         vdd 0 vref out_int0      out_int0      load_int0      power_down ota
Xota_int1         vdd 0 vref out_int1      out_int1      load_int1      power_down ota
Xota_int2         vdd 0 vref out_int2      out_int2      load_int2      power_down ota
Xota_int3         vdd 0 vref out_int3      out_int3      load_int3      power_down ota
Xota_int4         vdd 0 vref out_int4      out_int4      load_int4      power_down ota
Xota_int5         vdd 0 vref out_int5      out_int5      load_int5      power_down ota
Xota_int6         vdd 0 vref out_int6      out_int6      load_int6      power_down ota
Xota_int7         vdd 0 vref out_int7      out_int7      load_int7      power_down ota
Xota_int8         vdd 0 vref out_int8      out_int8      load_int8      power_down ota
Xota_int9         vdd 0 vref out_int9      out_int9      load_int9      power_down ota
Xota_int10        vdd 0 vref out_int10     out_int10     load_int10     power_down ota
Xota_int11        vdd 0 vref out_int11     out_int11     load_int11     power_down ota
Xota_int12        vdd 0 vref out_int12     out_int12     load_int12     power_down ota
Xota_int13        vdd 0 vref out_int13     out_int13     load_int13     power_down ota
Xota_int14        vdd 0 vref out_int14     out_int14     load_int14     power_down ota
Xota_int15        vdd 0 vref out_int15     out_int15     load_int15     power_down ota
Xota_readout0     vdd 0 vref out_readout0  out_readout0  load_readout0  power_down ota
Xota_readout1     vdd 0 vref out_readout1  out_readout1  load_readout1  power_down ota
Xota_readout2     vdd 0 vref out_readout2  out_readout2  load_readout2  power_down ota
Xota_readout3     vdd 0 vref out_readout3  out_readout3  load_readout3  power_down ota
Xota_readout4     vdd 0 vref out_readout4  out_readout4  load_readout4  power_down ota
Xota_readout5     vdd 0 vref out_readout5  out_readout5  load_readout5  power_down ota
Xota_readout6     vdd 0 vref out_readout6  out_readout6  load_readout6  power_down ota
Xota_readout7     vdd 0 vref out_readout7  out_readout7  load_readout7  power_down ota
Xota_readout8     vdd 0 vref out_readout8  out_readout8  load_readout8  power_down ota
Xota_readout9     vdd 0 vref out_readout9  out_readout9  load_readout9  power_down ota
Xota_readout10    vdd 0 vref out_readout10 out_readout10 load_readout10 power_down ota
Xota_readout11    vdd 0 vref out_readout11 out_readout11 load_readout11 power_down ota
Xota_readout12    vdd 0 vref out_readout12 out_readout12 load_readout12 power_down ota
Xota_readout13    vdd 0 vref out_readout13 out_readout13 load_readout13 power_down ota
Xota_readout14    vdd 0 vref out_readout14 out_readout14 load_readout14 power_down ota
Xota_readout15    vdd 0 vref out_readout15 out_readout15 load_readout15 power_down ota

* ----------------------------------------------------------------------------
* Load meters and bias lines
* ----------------------------------------------------------------------------
* Each meter reads the current that leaves its OTA's bias pin, with the
* line capacitance on the row's side.
Vmeas_int0        load_int0      ibias_int0      0
Vmeas_int1        load_int1      ibias_int1      0
Vmeas_int2        load_int2      ibias_int2      0
Vmeas_int3        load_int3      ibias_int3      0
Vmeas_int4        load_int4      ibias_int4      0
Vmeas_int5        load_int5      ibias_int5      0
Vmeas_int6        load_int6      ibias_int6      0
Vmeas_int7        load_int7      ibias_int7      0
Vmeas_int8        load_int8      ibias_int8      0
Vmeas_int9        load_int9      ibias_int9      0
Vmeas_int10       load_int10     ibias_int10     0
Vmeas_int11       load_int11     ibias_int11     0
Vmeas_int12       load_int12     ibias_int12     0
Vmeas_int13       load_int13     ibias_int13     0
Vmeas_int14       load_int14     ibias_int14     0
Vmeas_int15       load_int15     ibias_int15     0
Vmeas_readout0    load_readout0  ibias_readout0  0
Vmeas_readout1    load_readout1  ibias_readout1  0
Vmeas_readout2    load_readout2  ibias_readout2  0
Vmeas_readout3    load_readout3  ibias_readout3  0
Vmeas_readout4    load_readout4  ibias_readout4  0
Vmeas_readout5    load_readout5  ibias_readout5  0
Vmeas_readout6    load_readout6  ibias_readout6  0
Vmeas_readout7    load_readout7  ibias_readout7  0
Vmeas_readout8    load_readout8  ibias_readout8  0
Vmeas_readout9    load_readout9  ibias_readout9  0
Vmeas_readout10   load_readout10 ibias_readout10 0
Vmeas_readout11   load_readout11 ibias_readout11 0
Vmeas_readout12   load_readout12 ibias_readout12 0
Vmeas_readout13   load_readout13 ibias_readout13 0
Vmeas_readout14   load_readout14 ibias_readout14 0
Vmeas_readout15   load_readout15 ibias_readout15 0

Cline_int0        ibias_int0      0 0.2p
Cline_int1        ibias_int1      0 0.2p
Cline_int2        ibias_int2      0 0.2p
Cline_int3        ibias_int3      0 0.2p
Cline_int4        ibias_int4      0 0.2p
Cline_int5        ibias_int5      0 0.2p
Cline_int6        ibias_int6      0 0.2p
Cline_int7        ibias_int7      0 0.2p
Cline_int8        ibias_int8      0 0.2p
Cline_int9        ibias_int9      0 0.2p
Cline_int10       ibias_int10     0 0.2p
Cline_int11       ibias_int11     0 0.2p
Cline_int12       ibias_int12     0 0.2p
Cline_int13       ibias_int13     0 0.2p
Cline_int14       ibias_int14     0 0.2p
Cline_int15       ibias_int15     0 0.2p
Cline_readout0    ibias_readout0  0 0.2p
Cline_readout1    ibias_readout1  0 0.2p
Cline_readout2    ibias_readout2  0 0.2p
Cline_readout3    ibias_readout3  0 0.2p
Cline_readout4    ibias_readout4  0 0.2p
Cline_readout5    ibias_readout5  0 0.2p
Cline_readout6    ibias_readout6  0 0.2p
Cline_readout7    ibias_readout7  0 0.2p
Cline_readout8    ibias_readout8  0 0.2p
Cline_readout9    ibias_readout9  0 0.2p
Cline_readout10   ibias_readout10 0 0.2p
Cline_readout11   ibias_readout11 0 0.2p
Cline_readout12   ibias_readout12 0 0.2p
Cline_readout13   ibias_readout13 0 0.2p
Cline_readout14   ibias_readout14 0 0.2p
Cline_readout15   ibias_readout15 0 0.2p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Gear, because trapezoidal integration rings from point to point in the
* probe currents
.options method=gear klu
.tran 10n {tstop} 0 200n

.control
set wr_singlescale
set wr_vecnames
save
+ i(Vmeas_int0) i(Vmeas_int1) i(Vmeas_int2) i(Vmeas_int3) i(Vmeas_int4)
+ i(Vmeas_int5) i(Vmeas_int6) i(Vmeas_int7) i(Vmeas_int8) i(Vmeas_int9)
+ i(Vmeas_int10) i(Vmeas_int11) i(Vmeas_int12) i(Vmeas_int13)
+ i(Vmeas_int14) i(Vmeas_int15) i(Vmeas_readout0) i(Vmeas_readout1)
+ i(Vmeas_readout2) i(Vmeas_readout3) i(Vmeas_readout4) i(Vmeas_readout5)
+ i(Vmeas_readout6) i(Vmeas_readout7) i(Vmeas_readout8) i(Vmeas_readout9)
+ i(Vmeas_readout10) i(Vmeas_readout11) i(Vmeas_readout12)
+ i(Vmeas_readout13) i(Vmeas_readout14) i(Vmeas_readout15)
+ i(Vmeas_ref_int) i(Vmeas_ref_readout) i(Vmeas_bias) i(Vmeas_row)
+ i(Vmeas_row_vss) v(power_down)

* 1 us ramp
run
wrdata array_startup_short.dat
+ i(Vmeas_int0) i(Vmeas_int1) i(Vmeas_int2) i(Vmeas_int3) i(Vmeas_int4)
+ i(Vmeas_int5) i(Vmeas_int6) i(Vmeas_int7) i(Vmeas_int8) i(Vmeas_int9)
+ i(Vmeas_int10) i(Vmeas_int11) i(Vmeas_int12) i(Vmeas_int13)
+ i(Vmeas_int14) i(Vmeas_int15) i(Vmeas_readout0) i(Vmeas_readout1)
+ i(Vmeas_readout2) i(Vmeas_readout3) i(Vmeas_readout4) i(Vmeas_readout5)
+ i(Vmeas_readout6) i(Vmeas_readout7) i(Vmeas_readout8) i(Vmeas_readout9)
+ i(Vmeas_readout10) i(Vmeas_readout11) i(Vmeas_readout12)
+ i(Vmeas_readout13) i(Vmeas_readout14) i(Vmeas_readout15)
+ i(Vmeas_ref_int) i(Vmeas_ref_readout)
let ramp_end = tstart + tramp
let vhalf    = vlogic / 2
meas tran twake_short when v(power_down)=$&vhalf fall=1

* powered down, last 2 us before the wake
let pd_from = twake_short - 2.01u
let pd_to   = twake_short - 10n
meas tran bias_pd avg i(Vmeas_bias) from=$&pd_from to=$&pd_to
meas tran row_pd avg i(Vmeas_row_vss) from=$&pd_from to=$&pd_to

* settled row supply, last 1 us
let tend     = time[length(time) - 1]
let tsettle  = tend - 1u
meas tran row_on avg i(Vmeas_row) from=$&tsettle to=$&tend

let ramp_end_short_us = ramp_end * 1e6
let wake_short_us     = twake_short * 1e6
let bias_idd_pd_na    = bias_pd * 1e9
let row_idd_pd_na     = row_pd * 1e9
let row_idd_ua        = row_on * 1e6
echo "ramp_end_short_us = $&ramp_end_short_us"
echo "wake_short_us = $&wake_short_us"
echo "bias_idd_pd_na = $&bias_idd_pd_na"
echo "row_idd_pd_na = $&row_idd_pd_na"
echo "row_idd_ua = $&row_idd_ua"

* 100 us ramp
* The same circuit again from reset, so both ramps see the run's one
* mismatch draw
alterparam tramp = 100u
reset
run
wrdata array_startup_long.dat
+ i(Vmeas_int0) i(Vmeas_int1) i(Vmeas_int2) i(Vmeas_int3) i(Vmeas_int4)
+ i(Vmeas_int5) i(Vmeas_int6) i(Vmeas_int7) i(Vmeas_int8) i(Vmeas_int9)
+ i(Vmeas_int10) i(Vmeas_int11) i(Vmeas_int12) i(Vmeas_int13)
+ i(Vmeas_int14) i(Vmeas_int15) i(Vmeas_readout0) i(Vmeas_readout1)
+ i(Vmeas_readout2) i(Vmeas_readout3) i(Vmeas_readout4) i(Vmeas_readout5)
+ i(Vmeas_readout6) i(Vmeas_readout7) i(Vmeas_readout8) i(Vmeas_readout9)
+ i(Vmeas_readout10) i(Vmeas_readout11) i(Vmeas_readout12)
+ i(Vmeas_readout13) i(Vmeas_readout14) i(Vmeas_readout15)
+ i(Vmeas_ref_int) i(Vmeas_ref_readout)
let ramp_end = tstart + tramp
let vhalf    = vlogic / 2
meas tran twake_long when v(power_down)=$&vhalf fall=1
let ramp_end_long_us = ramp_end * 1e6
let wake_long_us     = twake_long * 1e6
echo "ramp_end_long_us = $&ramp_end_long_us"
echo "wake_long_us = $&wake_long_us"
.endc

.end
