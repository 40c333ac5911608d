* ============================================================================
* channel.spice  Column front end channel top level
* ============================================================================
* channel_open keeps each OTA's inverting input on its own sense port, so a
* stability bench can break the loop there; channel joins the sense ports.

* ----------------------------------------------------------------------------
* Channel with open sense ports
* ----------------------------------------------------------------------------
.subckt channel_open vdd vss in in_sense x x_sense vref power_down
+ reset_integrator zero sample vint ro_out out

Xbias       vdd vss power_down ibias_int ibias_readout bias

Xintegrator vdd vss in in_sense vint vref ibias_int power_down
+           reset_integrator integrator

* vsum is the integrator's summing node
Xreadout    vdd vss vint in vref ro_out x x_sense ibias_readout power_down
+           zero readout

Xhold       vdd vss ro_out out vref sample sample_hold

* Wire load estimate
Cwire_ibias_int     ibias_int     vss 10f
Cwire_ibias_readout ibias_readout vss 10f
Cwire_vref          vref          vss 20f
.ends channel_open

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
.subckt channel vdd vss in vref power_down reset_integrator zero sample
+ vint ro_out out
Xcore vdd vss in in x x vref power_down reset_integrator zero sample
+     vint ro_out out channel_open
.ends channel
