* ============================================================================
* photodetector.spice  Photodiode bench model with dark current
* ============================================================================
* The photocurrent follows the control node light at 1 nA per volt and
* leaves cathode, so the integrator output ramps up from vref. dark = 0
* turns the dark current off for zero-input runs. Every bench takes Cdet
* from here; the AC benches tie light to the anode and set dark = 0.
.subckt photodetector cathode anode light dark=1
Cdet    cathode anode 5p
Gphoto  cathode anode light anode 1n
* 5 pA at 27 C, doubling every 6 C
Bdark   cathode anode I = {dark} * 5p * pow(2, (temper - 27) / 6)
.ends photodetector
