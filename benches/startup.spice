Bias start-up, power-down and wake
* ============================================================================
* startup.spice  Bias start-up and wake testbench
* ============================================================================

.include circuits/ota.spice

.param tramp  = 1e-6
.param tstart = 1u
.param tsleep = {tstart + tramp + 25u}
.param twake  = {tsleep + 20u}
.param tstop  = {twake + 30u}

.csparam tramp  = {tramp}
.csparam tstart = {tstart}
.csparam vlogic = {vdd}

* ----------------------------------------------------------------------------
* Supply ramp and power-down driver
* ----------------------------------------------------------------------------
Vdd            vdd          0              PWL(0 0 {tstart} 0 {tstart + tramp} {vdd})
Vmeas_bias     vdd          vdd_bias       0

Vpd            pd_drive     0              PWL(0 0 {tsleep} 0 {tsleep + 5n} {vdd} {twake} {vdd} {twake + 5n} 0)
Rpd            pd_drive     power_down     1k

* ----------------------------------------------------------------------------
* Bias and OTA loads
* ----------------------------------------------------------------------------
* Each load is a whole OTA of circuits/ota.spice as a follower of vref, so
* each bias line carries the OTA's diode, its three mirror gates and its
* power-down switch, as in the channel.
Xbias          vdd_bias 0 power_down ibias_int ibias_readout bias

Vvref          vref_source  0              0.45
Rvref          vref_source  vref           1k

Xota_int       vdd 0 vref out_int out_int load_int power_down ota
Vmeas_int      load_int     ibias_int      0
Xota_readout   vdd 0 vref out_readout out_readout load_readout power_down ota
Vmeas_readout  load_readout ibias_readout  0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Gear integration, because trapezoidal integration rings from point to point
* in the probe currents
.options method=gear
.tran 10n {tstop} 0 50n

.control
save i(Vmeas_int) i(Vmeas_readout) i(Vmeas_bias) i(Vdd) v(power_down)
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat i(Vmeas_int) i(Vmeas_readout)

* event times
let ramp_end = tstart + tramp
let tend     = time[length(time) - 1]
let tsettle  = tend - 1u
let vhalf    = vlogic / 2
meas tran twake when v(power_down)=$&vhalf fall=1

* settled bias supply, last 1 us
meas tran ibias_end avg i(Vmeas_bias) from=$&tsettle to=$&tend

* bias supply powered down, last 10 us
* The window stops 10 ns short of the wake edge, whose gate charge would
* otherwise outweigh the leakage.
let tpd_from = twake - 10.01u
let tpd_to   = twake - 10n
meas tran idd_pd avg i(Vmeas_bias) from=$&tpd_from to=$&tpd_to

* figures
let ramp_end_us    = ramp_end * 1e6
let wake_us        = twake * 1e6
let idd_bias_ua    = ibias_end * 1e6
let bias_idd_pd_na = idd_pd * 1e9
echo "ramp_end_us = $&ramp_end_us"
echo "wake_us = $&wake_us"
echo "idd_bias_ua = $&idd_bias_ua"
echo "bias_idd_pd_na = $&bias_idd_pd_na"
.endc

.end
