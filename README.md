# Column Front End on SKY130

This is a duty-cycled column front end for a display-feedback imager, built at transistor level on SKY130. It integrates a photodetector current of 0 to 10 nA for 50 us on a 1 pF cap_mim_m3_1 capacitor and delivers a held voltage at 50 Mohm, 0.5 V full scale, to a column ADC. The readout is semi-differential: it samples the integrating capacitor from the OTA output (vint) against the OTA inverting input (vsum), so the integrator offset drops out, and every OTA input is driven during reset. The held output is out - vref, and the ADC converts against vref. A SystemVerilog sequencer, routed by the kit's stock OpenROAD flow, makes the phases from a 1 MHz clock and gates its own clock while the channel is powered down. A real-number SystemVerilog model of the channel serves chip-level simulation. The supply is 1.62 to 1.98 V over -20 to 70 C. The datasheet is doc/datasheet.rst.

```text
                 vref (0.45 V, 1 kohm)
                  |            |              |               |
 detector  in  +--+----------+ | vint  +------+------+ ro_out +-+-----------+ out
 (bench) ----->| integrator  |-+------>|   readout   |------->| sample_hold |-----+---- Cadc 1 pF to vref
 Cdet 5 pF     |  OTA, Cint  |-------->| OTA, 4 x Cu |        | Ch, 2 switch|     |     (ADC, bench)
 dark current  +------+------+  vsum   +------+------+        +------+------+     |
                      | ibias_int             | ibias_readout        |            |
                 +----+-----------------------+----+                 |            |
                 |  bias: beta multiplier,         |                 |            |
                 |  start-up, power-down           |                 |            |
                 +----------------+----------------+                 |            |
 clk 1 MHz ---> sequencer --------+-- power_down, reset_integrator, zero, sample
 run, rst_n     (routed sky130_fd_sc_hd, clock gated in power-down)
                                  +-- sample_valid (to the ADC)
```

## 1 Results

The table below gives every row of the specification at the three sign-off corners (tt: 1.8 V, 27 C; slow: ss, 1.62 V, -20 C, high R and C; fast: ff, 1.98 V, 70 C, low R and C). The figures come from the CI run of commit bf0d656 (`.ci/run` on a clean clone with an empty HOME, which runs `make test`: `signoff run` on `signoff/frontend.toml` and `signoff/integrator.toml`, then the project's tests). In every channel bench the integrator is simulated from its extracted layout (capacitance only) and the bias, readout and sample-and-hold from their schematics with junction areas and estimated wire loads. The sequencer acts through d_cosim with its own supply, so the supply currents are the front end's alone. The Source column says which netlist or model each figure comes from.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| Transimpedance, typical (Mohm) | 48.5 to 51.5 | 49.35 | | | channel, integrator extracted | met |
| Transimpedance, every corner (Mohm) | 42 to 59 | 49.35 | 43.85 | 55.92 | channel, integrator extracted | met |
| Integral nonlinearity (% of span) | at most 1 | 0.011 | 0.009 | 0.012 | channel, integrator extracted | met |
| Input node movement, 0 to 10 nA (uV) | at most 1000 | 445 | 505 | 401 | channel, integrator extracted | met |
| Zero-input output, mean less 3 sigma of 20 mismatch samples (% of full scale) | -2 to 2 | -0.281 | -0.232 | -0.284 | channel, integrator extracted | met |
| Wake to integration start (us) | at most 5 | 4.00 | 4.00 | 4.00 | channel, integrator extracted | met |
| First sample after wake against steady state (%) | at most 1 | 0.038 | 0.063 | 0.018 | channel, integrator extracted | met |
| Supply current, active (uA) | at most 100 | 40.4 | | | channel, integrator extracted | met, front end only |
| Supply current, powered down (nA) | at most 100 | | | 7.81 | channel, integrator extracted | met, front end only; routed sequencer pending |
| Integrator OTA phase margin in the channel, worst phase (deg) | at least 55 | 87.2 | 88.6 | 85.7 | channel, integrator extracted | met |
| Integrator OTA phase margin, drawn block alone (deg) | at least 55 | 85.2 | 85.6 | 84.7 | integrator extracted | met |
| Readout OTA phase margin, worst phase (deg) | at least 55 | 81.6 | 88.4 | 74.4 | channel, integrator extracted | met |
| Bias settling after supply ramp and wake (%) | at most 1 | 2.2e-14 | 1.3e-14 | 7.6e-11 | bias schematic | met |
| Input-referred noise, estimate from .noise (pA rms) | at most 20, stretch | 13.3 | 12.3 | 14.2 | channel, integrator extracted | met |
| Model transfer gain against the transistors (%) | at most 2 | 0.084 | 0.109 | 0.044 | model from block runs, channel | met |
| Model transimpedance, typical (Mohm) | 48.5 to 51.5 | 49.41 | | | model from block runs | met |
| Sequencer bench failures | 0 | 0 | | | RTL and model in Icarus | met |
| Unknown outputs after reset | 0 | 0 | | | RTL in Icarus | met |
| Detailed-route violations | 0 | 0 | | | stock flow | met |
| Setup slack, slow and fast, 5% derate (ns) | at least 0 | | 795.3 | 799.3 | routed sequencer, OpenSTA | met |
| Hold slack, slow and fast, 5% derate (ns) | at least 0 | | 0.448 | 0.170 | routed sequencer, OpenSTA | met |

The supply-current rows leave out the sequencer. Its routed netlist on the kit's cells could not yet be simulated with the channel through three frames (doc/failures.rst), so signoff/pending holds the row sequencer_power_down_current with its best figure: 32.9 nA for the routed netlist alone at the fast corner, powered down, from a 24 us transistor run, beside the front end's 7.81 nA. The model row on transimpedance is the project's own, so that a planted fault in a block moves a figure of the model. The model's transistor reference in the same bench reads 49.36, 43.87 and 55.93 Mohm. Other figures from the same run are listed below.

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

The integrator cell (OTA, Cint, reset switch and dummy, reset drivers and power-down clamp) is drawn by `layout/integrator.tcl` from the kit's device generators. The input pair is four 12.5 um units a side in ABBA over BAAB, with dummies at the row ends, in its own n-well tied to the tail. The folding sinks (ABBAABBA) and the PMOS mirror and cascodes (ABBA) are interdigitated. An n-tap ring and tap strip surround the PMOS devices, a p-tap ring the NMOS devices, and Cint is one cap_mim_m3_1 square above the reset switch and its dummy. `signoff run signoff/integrator.toml` in the same CI run gave zero DRC errors (its notes say that antenna and density rules were not run), an LVS match of 35 devices and 9 ports, 12,785 um2 of cell and 1,025 fF of extracted wiring capacitance. The planted layout fault (the reset switch's source dropped on the vref track) is caught by LVS.

![Drawn integrator core](doc/figures/integrator_layout.png)

Compared with the schematic, the extracted core moves the typical transimpedance from 49.76 Mohm (the all-schematic sign-off run made before the core was drawn) to 49.35 Mohm, mostly through 6.9 fF of wiring between in and vint, and the held output at zero input by about -1.3 mV (0.02% to -0.26% of full scale in `signoff sim signoff/frontend.toml offset --corner tt --samples 0`, with and without `--schematic`), because the drawn reset drivers switch more slowly than the schematic's and change the charge split that the reset dummy was sized for. Both stay well inside their rows, and the shift inside the 1.5 mV reset-injection line of the zero-output budget.

### 1.2 Sequencer and model

The sequencer's clock enters one sky130_fd_sc_hd__or2_1 held high while the channel is powered down, and the frame registers sit behind the kit's clock gate, so no clock pin behind the input toggles in power-down. The stock flow leaves the or2 as the only load on clk (checked in the build by flow/check_clock.py). It places 98 cells and 16 taps on a 50 by 50 um die in about 3 minutes. The self-checking bench around the model checks every phase edge, the wake count, run falling and rising again, and rst_n asserted in each phase. A planted fault that ends integration at cycle 49 is caught by it.

The model (model/channel_model.sv) carries a table of five or six levels for each stage, taken by the model bench from block runs of the extracted integrator, the readout and the sample-and-hold at the same corner, and a wake term from a bias run. Over 64 levels at tt the model's endpoint nonlinearity is 0.0056%, beside 0.0105% for the transistors' six levels (`make linearity` on commit 970b02b, whose model and transfer runs give the same tt figures as the CI run). In the CI run the planted Csa fault moved the model's transimpedance from 49.41 to 39.70 Mohm and the transistors' from 49.35 to 39.66 Mohm, so it is caught on both rows.

### 1.3 Crossings

The shortest bench of each block ran once at the crossings of the supply and temperature range (ss at -20 C and 1.98 V, ff at 70 C and 1.62 V, ss with low R and C, ff with high R and C) and the transfer bench at ff, 70 C, 1.62 V, with the sequencer co-simulated. Every row that those benches feed is met there. The figures and the run are in doc/crossings.rst.

### 1.4 Sign-off

In the CI run of commit bf0d656 `signoff run signoff/frontend.toml` gave SIGNOFF PASS, with all 21 rows met and all 4 planted faults caught (both circuit faults, the logic fault with 70 failures in the sequencer bench, and the Csa fault on the model row), and `signoff run signoff/integrator.toml` gave SIGNOFF PASS with its layout fault caught. The project's 130 tests passed. signoff/pending still holds one row of the project's own, sequencer_power_down_current, which no check of signoff reads, so the channel's supply-current figures leave out the sequencer as stated above. The CI run took 894 s of wall time on 8 cores. Before it, the sign-off run of commit b9c3563 ran the wakeup bench with the routed sequencer on the kit's cells, which had not finished after 60 minutes at any corner. The wakeup bench now co-simulates the sequencer, and the routed run is `make wakeup-routed` (doc/failures.rst has its three attempts).

## 2 Use

The channel runs at the typical corner, printing its figures, with

    make channel

and the tests, which are `signoff run` on each configuration in signoff/ followed by the project's own tests, with

    make test

`make test` is what CI runs (`.ci/run`). Both build the sequencer for d_cosim, the routed sequencer (build/flow, by flow/run.sh through the stock OpenROAD flow) and the integrator layout (build/layout/integrator.gds) first. The longer runs below stay out of CI and record their results in doc/.

| Command | What it runs | Record |
|---|---|---|
| `make linearity` | The model's 64-level linearity record and 50 wake-up cycles, with parameters from a model bench run at tt, beside the transistors' six-level transfer run | doc/datasheet.rst, section 9 |
| `make crossings` | The shortest bench of each block at the four crossing corners of `crossings/crossings.toml`, and the transfer bench at ff, 70 C, 1.62 V. It also remakes doc/crossings_figures.rst with `crossings/tables.py`. | doc/crossings.rst |
| `make wakeup-routed` | The wakeup run at the fast corner with the routed sequencer on the kit's cells on the channel supply (routed/routed.toml), about an hour, whose logic does not yet keep its count | doc/failures.rst |
| `make edge-charge` | One frame at the fast corner that adds up the charge lost by the readout's and the hold's off switches while ro_out is under 0.45 V | doc/design_review.rst (L-3) |
| `make plots` | The datasheet's transfer and wake-up plots from build/signoff/frontend and build/linearity | doc/figures/ |
| `make layout-plot` | The picture of the drawn core, doc/figures/integrator_layout.png, from the built GDS | |

## 3 Tools

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 with its d_cosim Icarus interface, Icarus Verilog 13, Magic 8.3 with the SKY130 device generators, Netgen and KLayout (which signoff calls for LVS and DRC), OpenROAD and Yosys with the stock OpenROAD flow under $FLOW_HOME, GNU make, and Python 3 with NumPy and pytest. The layout picture needs the klayout Python module ($PYTHON_EXE), and the datasheet plots need matplotlib. The SKY130 PDK is read from `$PDK_ROOT/sky130A`. Only a run whose last line is SIGNOFF PASS is signed off. The current verdicts are SIGNOFF PASS for the channel and for the drawn integrator, with the one pending row above printed beside the channel's.

## 4 Contents

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block: bias, ota, integrator, readout, sample_hold, and the channel top level |
| layout/ | The Magic Tcl script of the drawn integrator core and the script of its picture |
| rtl/ | The sequencer, its source list and its d_cosim wrapper |
| flow/ | The stock-flow settings and constraints of the sequencer, the script that routes it, its clock input check and the reader of its reports |
| model/ | The real-number model of the channel and its Icarus benches |
| benches/ | ngspice decks (transfer, offset, wakeup, stability, loop, startup, noise), the channel fixtures and the routed sequencer's fixture, the photodetector model, the figure script measure.py, the model bench script model.py and the sequencer benches |
| signoff/ | The sign-off configurations of the channel and the drawn integrator, the locked limits and the pending list |
| crossings/ | The crossing corners, which include the channel's sign-off configuration, and the table script |
| edge/ | The edge-charge bench and its configuration |
| routed/ | The wakeup run with the routed sequencer on the kit's cells and its configuration |
| tests/ | Tests of measure.py, the model and its bench, the sequencer benches, the crossing tables, the sequencer synchronizers and the flow reports, test inputs (cases/) and the planted faults (faults/) |
| doc/ | The datasheet and its plot script, the design review table, the log of design failures, the crossing runs and the figures |
