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

The table below gives every row of the specification at the three sign-off corners (tt: 1.8 V, 27 C; slow: ss, 1.62 V, -20 C, high R and C; fast: ff, 1.98 V, 70 C, low R and C). The figures come from the CI run of commit 500f6e9 (`.ci/run` on a clean clone, which runs `signoff run` on `signoff/frontend.toml` and `signoff/integrator.toml`). In every channel bench the integrator is simulated from its extracted layout (capacitance only) and the bias, readout and sample-and-hold from their schematics with junction areas and estimated wire loads. The sequencer acts through d_cosim. The Source column says which netlist each figure comes from.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| Transimpedance, typical (Mohm) | 48.5 to 51.5 | 49.35 | | | channel, integrator extracted | met |
| Transimpedance, every corner (Mohm) | 42 to 59 | 49.35 | 43.85 | 55.92 | channel, integrator extracted | met |
| Integral nonlinearity (% of span) | at most 1 | 0.011 | 0.009 | 0.012 | channel, integrator extracted | met |
| Input node movement, 0 to 10 nA (uV) | at most 1000 | 445 | 505 | 401 | channel, integrator extracted | met |
| Zero-input output, mean less 3 sigma of 20 mismatch samples (% of full scale) | -2 to 2 | -0.282 | -0.222 | -0.291 | channel, integrator extracted | met |
| Wake to integration start (us) | at most 5 | 4.00 | 4.00 | 4.00 | channel, integrator extracted | met |
| First sample after wake against steady state (%) | at most 1 | 0.038 | 0.063 | 0.018 | channel, integrator extracted | met |
| Supply current, active (uA) | at most 100 | 40.4 | | | channel, integrator extracted | met |
| Supply current, powered down (nA) | at most 100 | | | 7.81 | channel, integrator extracted | met, front end only |
| Integrator OTA phase margin in the channel, worst phase (deg) | at least 55 | 87.2 | 88.6 | 85.7 | channel, integrator extracted | met |
| Integrator OTA phase margin, drawn block alone (deg) | at least 55 | 85.2 | 85.6 | 84.7 | integrator extracted | met |
| Readout OTA phase margin, worst phase (deg) | at least 55 | 81.6 | 88.4 | 74.4 | channel, integrator extracted | met |
| Bias settling after supply ramp and wake (%) | at most 1 | 2.2e-14 | 1.3e-14 | 7.6e-11 | bias schematic | met |
| Input-referred noise, estimate from .noise (pA rms) | at most 20, stretch | 13.3 | 12.3 | 14.2 | channel, integrator extracted | met |
| Model transfer gain against transistors (%) | at most 2 | | | | | model not built |
| Sequencer bench failures, unknown outputs after reset | 0 | | | | | bench not built |
| Sequencer routing and slack at slow and fast | 0 violations, slack at least 0 | | | | | flow not run |

The powered-down figure covers the analog front end only. The sequencer runs in Icarus and draws no supply current in these runs, and its clock still runs while the channel is powered down (see signoff/pending). Other figures from the same run are listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| Held output at 0 nA with dark current (mV) | -1.03 | -0.91 | 38.79 |
| Held output at 10 nA with dark current (mV) | 492.5 | 437.6 | 598.0 |
| Smallest ro_out over a frame (V) | 0.437 | 0.436 | 0.436 |
| Largest ro_out over a frame (V) | 0.962 | 0.900 | 1.095 |

The noise estimate counts each sampled noise once, as the charge frozen on its node reaches the held output, and refers the sum to the input through 50 us / Cint at that corner. The reference's own noise is left out. Its terms are below (pA rms, input-referred).

| Instant of sampling | tt | slow | fast |
|---|---|---|---|
| Reset release, cycle 0 | 10.3 | 9.43 | 11.1 |
| End of integration, cycle 50 | 8.27 | 7.66 | 8.76 |
| Top switch opening, cycle 60 | 1.61 | 1.63 | 1.58 |

### 1.1 Drawn integrator core

The integrator cell (OTA, Cint, reset switch and dummy, reset drivers and power-down clamp) is drawn by `layout/integrator.tcl` from the kit's device generators. The input pair is four 12.5 um units a side in ABBA over BAAB, with dummies at the row ends, in its own n-well tied to the tail. The folding sinks (ABBAABBA) and the PMOS mirror and cascodes (ABBA) are interdigitated. An n-tap ring and tap strip surround the PMOS devices, a p-tap ring the NMOS devices, and Cint is one cap_mim_m3_1 square above the reset switch and its dummy. `signoff run signoff/integrator.toml` in the same CI run gave zero DRC errors (KLayout deck and Magic's full rules), an LVS match of 35 devices and 9 ports, 12,785 um2 of cell and 1,025 fF of extracted wiring capacitance. The planted layout fault (the reset switch's source dropped on the vref track) is caught by LVS.

![Drawn integrator core](doc/figures/integrator_layout.png)

Compared with the schematic, the extracted core moves the typical transimpedance from 49.76 Mohm (the all-schematic sign-off run of the previous landing) to 49.35 Mohm, mostly through 6.9 fF of wiring between in and vint, and the held output at zero input by about -1.3 mV (0.02% to -0.26% of full scale in `signoff sim signoff/frontend.toml offset --corner tt --samples 0`, with and without `--schematic`), because the drawn reset drivers switch more slowly than the schematic's and change the charge split that the reset dummy was sized for. Both stay well inside their rows, and the shift inside the 1.5 mV reset-injection line of the zero-output budget.

### 1.2 Crossings

The shortest bench of each block ran once at the crossings of the supply and temperature range (ss at -20 C and 1.98 V, ff at 70 C and 1.62 V, ss with low R and C, ff with high R and C) and the transfer bench at ff, 70 C, 1.62 V. Every row that those benches feed is met there. The figures and the run are in doc/crossings.rst.

### 1.3 Sign-off

The verdict of `signoff run signoff/frontend.toml` is SIGNOFF OPEN: every transistor row is met, and what stays open is listed in signoff/pending (the real-number model, the sequencer bench and flow, the datasheet and the sequencer's own supply current). `signoff run signoff/integrator.toml` gives SIGNOFF PASS. Both planted circuit faults and the planted layout fault are caught. The CI run took 835 s of wall time on 8 cores: the channel sign-off 13 min (its longest single ngspice run, the transfer bench, about 2 min 40 s), the drawn integrator 30 s and the project tests 4 s.

## 2 Use

The channel runs at the typical corner, printing its figures, with

    make channel

and the tests, which are `signoff run` on each configuration in signoff/ followed by the project's own tests, with

    make test

`make test` is what CI runs (`.ci/run`). Both build the sequencer for d_cosim, the routed sequencer (build/flow, by flow/run.sh through the stock OpenROAD flow) and the integrator layout (build/layout/integrator.gds) first. Three longer runs stay out of CI and record their results in doc/:

| Command | What it runs | Record |
|---|---|---|
| `make crossings` | The shortest bench of each block at the four crossing corners of `crossings/crossings.toml`, and the transfer bench at ff, 70 C, 1.62 V. It also remakes doc/crossings_figures.rst with `crossings/tables.py`. | doc/crossings.rst |
| `make edge-charge` | One frame at the fast corner that adds up the charge lost by the readout's and the hold's off switches while ro_out is under 0.45 V | doc/design_review.rst (L-3) |
| `make layout-plot` | The picture of the drawn core, doc/figures/integrator_layout.png, from the built GDS | |

## 3 Tools

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 with its d_cosim Icarus interface, Icarus Verilog 13, Magic 8.3 with the SKY130 device generators, Netgen and KLayout (which signoff calls for LVS and DRC), OpenROAD and Yosys with the stock OpenROAD flow under $FLOW_HOME, GNU make, and Python 3 with NumPy and pytest. The layout picture needs the klayout Python module ($PYTHON_EXE). The SKY130 PDK is read from `$PDK_ROOT/sky130A`. Only a run whose last line is SIGNOFF PASS is signed off. The current verdicts are SIGNOFF OPEN for the channel and SIGNOFF PASS for the drawn integrator.

## 4 Contents

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block: bias, ota, integrator, readout, sample_hold, and the channel top level |
| layout/ | The Magic Tcl script of the drawn integrator core and the script of its picture |
| rtl/ | The sequencer and its d_cosim wrapper |
| flow/ | The stock-flow settings and constraints of the sequencer, the script that routes it, its clock input check and the reader of its reports |
| benches/ | ngspice decks (transfer, offset, wakeup, stability, loop, startup, noise), the shared fixture, the photodetector model and the figure script measure.py |
| signoff/ | The sign-off configurations of the channel and the drawn integrator, the locked limits and the pending list |
| crossings/ | The crossing corners, which include the channel's sign-off configuration, and the table script |
| edge/ | The edge-charge bench and its configuration |
| tests/ | Tests of measure.py, the crossing tables, the sequencer synchronizers and the flow reports, test inputs (cases/) and the planted faults (faults/) |
| doc/ | The design review table, the log of design failures, the crossing runs and the figures |
