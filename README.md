# Column Front End on SKY130

This is a duty-cycled column front end for a display-feedback imager, built at transistor level on SKY130. It integrates a photodetector current of 0 to 10 nA for 50 us on a 1 pF cap_mim_m3_1 capacitor and delivers a held voltage at 50 Mohm, 0.5 V full scale, to a column ADC. The readout is semi-differential: it samples the integrating capacitor from the OTA output (vint) against the OTA inverting input (vsum), so the integrator offset drops out, and every OTA input is driven during reset. The held output is out - vref, and the ADC converts against vref. The supply is 1.62 to 1.98 V over -20 to 70 C.

```text
                 vref (0.45 V, 1 kohm)
                  |            |              |               |
 detector  in  +--+----------+ | vint  +------+------+ ro_out +-+-----------+ out
 (bench) ----->| integrator  |-+------>|   readout   |------->| sample_hold |-----+---- Cadc 1 pF to vref
 Cdet 5 pF     |  OTA, Cint  |-------->| OTA, 4 x Cu |        | Ch, 2 switch|     |     (ADC, bench)
 dark current  +------+------+  vsum   +------+------+        +------+------+
                      | ibias_int             | ibias_readout        |
                 +----+-----------------------+----+                 |
                 |  bias: beta multiplier,         |                 |
                 |  start-up, power-down           |                 |
                 +----------------+----------------+                 |
 clk 1 MHz ---> sequencer --------+-- power_down, reset_integrator, zero, sample
 run, rst_n     (SystemVerilog)   +-- sample_valid (to the ADC)
```

## 1 Results

The table below gives every row of the specification at the three sign-off corners (tt: 1.8 V, 27 C; slow: ss, 1.62 V, -20 C, high R and C; fast: ff, 1.98 V, 70 C, low R and C). Every figure comes from one `signoff run signoff/frontend.toml` on the schematic netlists, with junction areas and estimated wire loads and the sequencer acting through d_cosim. No layout has been drawn or extracted yet.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Transimpedance, typical (Mohm) | 48.5 to 51.5 | 49.76 | | | met |
| Transimpedance, every corner (Mohm) | 42 to 59 | 49.76 | 44.18 | 56.45 | met |
| Integral nonlinearity (% of span) | at most 1 | 0.010 | 0.013 | 0.012 | met |
| Input node movement, 0 to 10 nA (uV) | at most 1000 | 442 | 507 | 397 | met |
| Zero-input output, 3 sigma of 20 mismatch samples (% of full scale) | -2 to 2 | 0.034 | 0.034 | 0.045 | met |
| Wake to integration start (us) | at most 5 | 4.00 | 4.00 | 4.00 | met |
| First sample after wake against steady state (%) | at most 1 | 0.038 | 0.063 | 0.018 | met |
| Supply current, active (uA) | at most 100 | 40.6 | | | met |
| Supply current, powered down (nA) | at most 100 | | | 7.85 | met, front end only |
| Integrator OTA phase margin, worst phase (deg) | at least 55 | 88.5 | 89.7 | 87.2 | met |
| Readout OTA phase margin, worst phase (deg) | at least 55 | 81.6 | 88.3 | 74.4 | met |
| Bias settling after supply ramp and wake (%) | at most 1 | 0.000 | 0.000 | 0.000 | met |
| Input-referred noise, estimate from .noise (pA rms) | at most 20, stretch | 12.3 | 11.7 | 13.5 | met |
| Model transfer gain against transistors (%) | at most 2 | | | | model not built |
| Sequencer bench failures, unknown outputs after reset | 0 | | | | bench not built |
| Sequencer routing and slack at slow and fast | 0 violations, slack at least 0 | | | | flow not run |

The powered-down figure covers the analog front end only. The sequencer runs in Icarus and draws no supply current in these runs, and its clock still runs while the channel is powered down (see signoff/pending). Other figures from the same run are listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| Held output at 0 nA with dark current (mV) | 0.36 | 0.11 | 40.6 |
| Held output at 10 nA with dark current (mV) | 498.0 | 441.9 | 605.1 |
| Smallest and largest ro_out over a frame (V) | 0.437, 0.968 | 0.436, 0.904 | 0.435, 1.102 |

The verdict of that run is SIGNOFF OPEN: every transistor row is met, and what stays open is listed in signoff/pending (the real-number model, the sequencer bench and flow, the drawn core, the datasheet and the sequencer's own supply current). A whole `signoff run` took 7 min 38 s on 8 cores (41 CPU-minutes), and the longest single ngspice run, the transfer bench, about 2 min 10 s. A whole CI run (`.ci/run` on a clean clone with an empty HOME) took 441 to 475 s over three runs on this machine.

## 2 Use

The channel runs at the typical corner, printing its figures, with

    make channel

and the tests, which are the sign-off run followed by the project's own tests, with

    make test

`make test` is what CI runs (`.ci/run`).

## 3 Tools

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 with its d_cosim Icarus interface, Icarus Verilog 13, GNU make, and Python 3 with NumPy and pytest. The SKY130 PDK is read from `$PDK_ROOT/sky130A`. Only a run whose last line is SIGNOFF PASS is signed off, and the current verdict is SIGNOFF OPEN.

## 4 Contents

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block: bias, ota, integrator, readout, sample_hold, and the channel top level |
| rtl/ | The sequencer and its d_cosim wrapper |
| benches/ | ngspice decks (transfer, offset, wakeup, stability, startup, noise), the shared fixture, the photodetector model and the figure script measure.py |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of measure.py, test inputs (cases/) and the planted faults (faults/) |
| doc/ | The design review table and the log of design failures |
