# Column Front End on SKY130

This is a duty-cycled column front end for a display-feedback imager, built at transistor level on SKY130. It integrates a photodetector current of 0 to 10 nA for 50 us on a 1 pF cap_mim_m3_1 capacitor and delivers a held voltage at 50 Mohm, 0.5 V full scale, to a column ADC. The readout is semi-differential: it samples the integrating capacitor from the OTA output (vint) against the OTA inverting input (vsum), so the integrator offset drops out, and every OTA input is driven during reset. The held output is out - vref, and the ADC converts against vref. A SystemVerilog sequencer, routed by the kit's stock OpenROAD flow, makes the phases from a 1 MHz clock and gates its own clock while the channel is powered down. The integrator and the readout are drawn on one shared OTA cell in a 120 um column. A real-number SystemVerilog model of the channel serves chip-level simulation. The supply is 1.62 to 1.98 V over -20 to 70 C. The datasheet is doc/datasheet.rst.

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

The table below gives every row of the specification at the three sign-off corners (tt: 1.8 V, 27 C; slow: ss, 1.62 V, -20 C, high R and C; fast: ff, 1.98 V, 70 C, low R and C). The figures come from the CI run of commit 2043061 (`.ci/run` on a clean clone with an empty HOME, which runs `make test`: `signoff run` on `signoff/frontend.toml`, `signoff/integrator.toml` and `signoff/readout.toml`, then the project's tests). In every channel bench the integrator and the readout are simulated from their extracted layouts (capacitance only), and the bias and the sample-and-hold from their schematics with junction areas and estimated wire loads. In the two supply benches the routed sequencer runs on the kit's cells on the channel's supply; elsewhere it acts through d_cosim. The Status column gives signoff's own words: every channel row is "met on the schematic", because two listed blocks are still schematics, and the rows of the drawn blocks alone are "met".

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| Transimpedance, typical (Mohm) | 48.5 to 51.5 | 49.41 | | | channel, integrator and readout extracted | met on the schematic |
| Transimpedance, every corner (Mohm) | 42 to 59 | 49.41 | 43.89 | 55.99 | channel, integrator and readout extracted | met on the schematic |
| Integral nonlinearity (% of span) | at most 1 | 0.010 | 0.012 | 0.011 | channel, integrator and readout extracted | met on the schematic |
| Input node movement, 0 to 10 nA (uV) | at most 1000 | 446 | 510 | 401 | channel, integrator and readout extracted | met on the schematic |
| Zero-input output, mean less 3 sigma of 20 mismatch samples (% of full scale) | -2 to 2 | -0.038 | -0.034 | -0.029 | channel, integrator and readout extracted | met on the schematic |
| Wake to integration start (us) | at most 5 | 4.00 | 4.00 | 4.00 | channel, integrator and readout extracted | met on the schematic |
| First sample after wake against steady state (%) | at most 1 | 0.030 | 0.050 | 0.013 | channel, integrator and readout extracted | met on the schematic |
| Supply current, active, routed sequencer included (uA) | at most 100 | 40.6 | | | channel and routed sequencer on transistors | met on the schematic |
| Supply current, powered down, routed sequencer included (nA) | at most 100 | | | 11.1 | channel and routed sequencer on transistors | met on the schematic |
| Integrator OTA phase margin in the channel, worst phase (deg) | at least 55 | 88.2 | 89.4 | 86.9 | channel, integrator and readout extracted | met on the schematic |
| Readout OTA phase margin in the channel, worst phase (deg) | at least 55 | 79.8 | 86.4 | 73.0 | channel, integrator and readout extracted | met on the schematic |
| Bias settling after supply ramp and wake (%) | at most 1 | 2.2e-14 | 1.3e-14 | 7.6e-11 | bias schematic | met on the schematic |
| Input-referred noise, estimate from .noise (pA rms) | at most 20, stretch | 13.3 | 12.2 | 14.2 | channel, integrator and readout extracted | met on the schematic |
| Model transfer gain against the transistors (%) | at most 2 | 0.076 | 0.093 | 0.037 | model from block runs, channel | met on the schematic |
| Model transimpedance, typical (Mohm) | 48.5 to 51.5 | 49.46 | | | model from block runs | met on the schematic |
| Sequencer bench failures | 0 | 0 | | | RTL and model in Icarus | met |
| Unknown outputs after reset | 0 | 0 | | | RTL in Icarus | met |
| Detailed-route violations | 0 | 0 | | | stock flow | met |
| Setup slack, slow and fast, 5% derate (ns) | at least 0 | | 795.3 | 799.3 | routed sequencer, OpenSTA | met |
| Hold slack, slow and fast, 5% derate (ns) | at least 0 | | 0.448 | 0.170 | routed sequencer, OpenSTA | met |
| Integrator OTA phase margin, drawn block alone (deg) | at least 55 | 86.2 | 86.4 | 85.7 | integrator extracted | met |
| Readout OTA phase margin, drawn block alone, worst of track and transfer (deg) | at least 55 | 80.0 | 86.1 | 75.1 | readout extracted | met |

The model row on transimpedance is the project's own, so that a planted fault in a block moves a figure of the model. Other figures from the same run are listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| Held output at 0 nA with dark current (mV) | 0.13 | -0.09 | 40.10 |
| Held output at 10 nA with dark current (mV) | 494.2 | 438.9 | 600.0 |
| Smallest ro_out over a frame (V) | 0.422 | 0.425 | 0.420 |
| Largest ro_out over a frame (V) | 0.972 | 0.898 | 1.101 |
| Wake delay of the routed logic on transistors, from the release of power_down (us) | 4.00 | | |
| Wake delay of the routed logic on transistors, from the rise of run (us) | 6.50 | | |
| Model's transistor reference, transimpedance (Mohm) | 49.42 | 43.91 | 56.00 |

The noise estimate counts each sampled noise once, as the charge frozen on its node reaches the held output, and refers the sum to the input through 50 us / Cint at that corner. The reference's own noise is left out. Its terms are below (pA rms, input-referred).

| Instant of sampling | tt | slow | fast |
|---|---|---|---|
| Reset release, cycle 0 | 10.3 | 9.40 | 11.0 |
| End of integration, cycle 50 | 8.26 | 7.63 | 8.77 |
| Top switch opening, cycle 60 | 1.61 | 1.62 | 1.58 |

### 1.1 Drawn blocks

The OTA is drawn once as a cell by `layout/ota.tcl` (71.1 by 49.0 um), and `layout/integrator.tcl` and `layout/readout.tcl` place it. In the cell the input pair is four 12.5 um units a side in ABBA over BAAB with dummies at the row ends, in its own n-well tied to the tail, the folding sinks are interdigitated ABBAABBA and the PMOS mirror and cascodes ABBA, an n-tap ring surrounds the PMOS devices and a p-tap ring the NMOS devices, and the high-impedance nodes are wired locally. Both blocks are 120 um wide and carry vss, vdd, vref, power_down and their phase line as full-width metal3 lines in fixed slots along their bottom edge, so that they stack into a column and columns abut. The integrator (120 by 60 um) holds Cint as one MIM square beside the OTA, with the reset switch, its dummy and the clamp next to the plate. The readout (120 by 116 um) holds the four ratio capacitors as two rows of half-width units, Csa C2a C2a Csa under Csb C2b C2b Csb, so that the gain pair is in common centroid, with x and p drawn alike and shielded, and the switches, poly resistors, Ccomp and phase logic in a column at the right. Shared drawing primitives and the column constants are in `layout/draw.tcl`.

In the same CI run both blocks gave SIGNOFF PASS: zero DRC errors (antenna and density rules not run), an LVS match (35 devices and 9 ports for the integrator, 95 devices and 11 ports for the readout), and each block's planted layout fault was caught by LVS.

![Drawn integrator](doc/figures/integrator_layout.png)

![Drawn readout](doc/figures/readout_layout.png)

The extracted wiring capacitance of each drawn block, from the netlists that signoff extracted (capacitance only) in the same CI run, is listed below against the layout budget of the design. Couplings are between the two nets named; totals are all wiring capacitance on a net. The OTA's nodes are named as the extraction names them inside each block.

| Block | Net or pair | Extracted (fF) | Budget |
|---|---|---|---|
| integrator | all wiring | 475 | |
| integrator | in, total | 7.27 | |
| integrator | in to vint | 4.72 | under 10 |
| integrator | vint, total | 25.1 | |
| integrator | vint to the OTA's mirror node, to pdb | 0.23, none extracted | |
| integrator | in_sense, total | 15.6 | |
| readout | all wiring | 929 | |
| readout | x, total; p, total | 44.2; 53.2 | |
| readout | a to x across Csa; c to x across C2a | 3.79; 3.90 | under 5 each |
| readout | b to p across Csb; vref to p across C2b | 4.01; 3.98 | under 5 each, within 1 of the x side |
| readout | phi_z1 onto x; onto p | 0.063; 0.063 | under 1, matched within 0.1 |
| readout | any other phase line onto x or p | none extracted | under 1 |
| readout | vint, total; vsum, total | 10.4; 11.0 | |
| OTA in either block | mirror; fold1; fold2 | 15.3; 19.8; 18.7 | |
| OTA in either block | vcn; vcp; pdb | 12.2; 14.6; 13.7 to 13.8 | |
| OTA in either block | tail (its well over the substrate included) | 106 | |

Compared with the run of commit bf0d656, in which only the integrator was drawn and the OTA ran a track for every net along each row, vint's coupling to the OTA's mirror node fell from 11.8 fF to 0.23 fF and to pdb from 12.5 fF to none, and in to vint from 6.9 to 4.72 fF. The typical transimpedance moved from 49.35 to 49.41 Mohm, and the zero-input figure at tt from -0.281% to -0.038%. The integrator was redrawn and the readout drawn in the same step, and which of the two moved the zero-input figure was not isolated.

### 1.2 Sequencer, supply and model

The sequencer's clock enters one sky130_fd_sc_hd__or2_1 held high while the channel is powered down, and the frame registers sit behind the kit's clock gate, so no clock pin behind the input toggles in power-down. The stock flow leaves the or2 as the only load on clk (checked in the build by flow/check_clock.py). It places 98 cells and 16 taps on a 50 by 50 um die in about 3 minutes.

Both supply rows come from the routed netlist on the kit's cells, on the channel's supply, with the clock through the fixture's 1 kohm and its 5 ns edges resolved in 1 ns segments, Gear integration at reltol 1e-4, no device bypass and steps of 10 ns at most. The power_down bench releases rst_n and keeps run low for 30 us at the fast corner, and its figure is the mean of the last 10 us. The active bench raises run after the reset synchronizer and runs wake, one whole frame at 10 nA and the start of the next at tt. It refuses a run whose power_down moves again, whose frames start other than 64 cycles apart or whose seven phase edges of the frame are off their cycles, so its figure also shows the routed logic keeping its count through a whole frame on transistors. With steps of up to 100 ns that count was lost, because registers of the kit's cells flipped with no clock edge (doc/failures.rst); neither the RTL nor the flow was at fault.

The model (model/channel_model.sv) carries a table of five or six levels for each stage, taken by the model bench from block runs of the extracted integrator and readout and the schematic sample-and-hold at the same corner, and a wake term from a bias run. Over 64 levels at tt the model's endpoint nonlinearity is 0.0053%, beside 0.0101% for the transistors' six levels (`make linearity` on the sources of commit 2043061). In the CI run the planted Csa fault, which patches the readout's schematic and its layout script and rebuilds the layout, moved the model's transimpedance to 39.75 Mohm and the transistors' to 39.71 Mohm, so it is caught on both rows.

### 1.3 Crossings

The shortest bench of each block ran once at the crossings of the supply and temperature range (ss at -20 C and 1.98 V, ff at 70 C and 1.62 V, ss with low R and C, ff with high R and C) and the transfer bench at ff, 70 C, 1.62 V, with the sequencer co-simulated, before the readout was drawn. Every row that those benches feed was met there. The figures and the run are in doc/crossings.rst. They were not run again with the drawn readout.

### 1.4 Sign-off

In the CI run of commit 2043061 every configuration gave SIGNOFF PASS: `signoff/frontend.toml` with all 21 rows met on the schematic and all 4 planted faults caught, `signoff/integrator.toml` and `signoff/readout.toml` each with its row met and its layout fault caught. The project's 162 tests passed. The CI run took 1527 s of wall time on 8 cores, of which the channel's sign-off took 1347 s. Its longest run, the active bench, starts only after the transfer, offset and wakeup runs that come before it in the locked row order.

signoff/pending holds two parts of the specification that are not built yet: the drawn sample-and-hold and the drawn bias, each with its layout, its configuration and the bench of its locked row. Until they are drawn, the channel rows stay met on the schematic.

## 2 Use

The channel runs at the typical corner, printing its figures, with

    make channel

and the tests, which are `signoff run` on each configuration in signoff/ beside the project's own tests, with

    make test

`make test` is what CI runs (`.ci/run`). Both build the sequencer for d_cosim and the drawn blocks (build/layout, from layout/), and `make test` also builds the routed sequencer (build/flow, by flow/run.sh through the stock OpenROAD flow). The configurations run side by side, and the channel's waits for the flow. The longer runs below stay out of CI and record their results in doc/.

| Command | What it runs | Record |
|---|---|---|
| `make linearity` | The model's 64-level linearity record and 50 wake-up cycles, with parameters from a model bench run at tt, beside the transistors' six-level transfer run | doc/datasheet.rst, section 9 |
| `make crossings` | The shortest bench of each block at the four crossing corners of `crossings/crossings.toml`, and the transfer bench at ff, 70 C, 1.62 V. It also remakes doc/crossings_figures.rst with `crossings/tables.py`. | doc/crossings.rst |
| `make edge-charge` | One frame at the fast corner that adds up the charge lost by the readout's and the hold's off switches while ro_out is under 0.45 V | doc/design_review.rst (L-3) |
| `make plots` | The datasheet's transfer and wake-up plots from a sign-off run's folder and build/linearity | doc/figures/ |
| `make layout-plot` | The pictures of the drawn blocks, doc/figures/*_layout.png, from the built GDS | |

## 3 Tools

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 with its d_cosim Icarus interface, Icarus Verilog 13, Magic 8.3 with the SKY130 device generators, Netgen and KLayout (which signoff calls for LVS and DRC), OpenROAD and Yosys with the stock OpenROAD flow under $FLOW_HOME, GNU make, and Python 3 with NumPy and pytest. The layout pictures need the klayout Python module ($PYTHON_EXE), and the datasheet plots need matplotlib. The SKY130 PDK is read from `$PDK_ROOT/sky130A`. Only a run whose last line is SIGNOFF PASS is signed off. The current verdicts are SIGNOFF PASS for the channel, the drawn integrator and the drawn readout, with the two pending parts above printed after them.

## 4 Contents

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block: bias, ota, integrator, readout, sample_hold, and the channel top level |
| layout/ | The shared drawing primitives and column constants, the OTA cell, the drawn integrator and readout, and the script of their pictures |
| rtl/ | The sequencer, its source list and its d_cosim wrapper |
| flow/ | The stock-flow settings and constraints of the sequencer, the script that routes it, its clock input check and the reader of its reports |
| model/ | The real-number model of the channel and its Icarus benches |
| benches/ | ngspice decks (transfer, offset, wakeup, active, power_down, stability, loop, readout_loop, startup, noise), the channel fixtures and the routed sequencer's fixture, the photodetector model, the figure script measure.py, the model bench script model.py and the sequencer benches |
| signoff/ | The sign-off configurations of the channel and the drawn integrator and readout, the locked limits and the pending list |
| crossings/ | The crossing corners, which include the channel's sign-off configuration, and the table script |
| edge/ | The edge-charge bench and its configuration |
| tests/ | Tests of measure.py, the model and its bench, the sequencer benches, the crossing tables, the sequencer synchronizers and the flow reports, test inputs (cases/) and the planted faults (faults/) |
| doc/ | The datasheet and its plot script, the design review table, the log of design failures, the crossing runs and the figures |
