# Column Front End on SKY130

This is a duty-cycled column front end for a display-feedback imager, built at transistor level on SKY130. It integrates a photodetector current of 0 to 10 nA for 50 us on a 1 pF cap_mim_m3_1 capacitor and delivers a held voltage at 50 Mohm, 0.5 V full scale, to a column ADC. The readout is semi-differential: it samples the integrating capacitor from the OTA output (vint) against the OTA inverting input (vsum), so the integrator offset drops out, and every OTA input is driven during reset. The held output is out - vref, and the ADC converts against vref. A SystemVerilog sequencer, routed by the kit's stock OpenROAD flow, makes the phases from a 1 MHz clock and gates its own clock while the channel is powered down. Every analog block is drawn from the kit's device generators: the integrator, the readout and the sample-and-hold stack in a 120 um column, the two OTAs are one shared cell, and the bias sits beside the column. Sixteen such columns form an array that shares one bias, one vref input, one sequencer and one supply (section 2). A real-number SystemVerilog model of the channel serves chip-level simulation. The supply is 1.62 to 1.98 V over -20 to 70 C. The datasheet is doc/datasheet.rst.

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
 clk 1 MHz ---> sequencer --------+--## 1 Results

The table below gives every row of the specification at the three sign-off corners (tt: 1.8 V, 27 C; slow: ss, 1.62 V, -20 C, high R and C; fast: ff, 1.98 V, 70 C, low R and C). The figures come from the CI run of commit e2eaea5 (`.ci/run` on a clean clone with an empty HOME, which runs `make test`: `signoff run` on the seven configurations in signoff/, then the project's tests). The channel's figures are the same as in the run of commit 7a2168f, before the array was added. In every channel bench all four analog blocks are simulated from their extracted layouts (capacitance only). In the two supply benches the routed sequencer runs on the kit's cells, each extracted from the kit's layout, on the channel's supply; elsewhere it acts through d_cosim. The wiring between the blocks is still estimated in circuits/channel.spice, because no top cell of the column is drawn. The Status column gives signoff's own words.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| Transimpedance, typical (Mohm) | 48.5 to 51.5 | 49.41 | | | channel, four blocks extracted | met |
| Transimpedance, every corner (Mohm) | 42 to 59 | 49.41 | 43.91 | 55.99 | channel, four blocks extracted | met |
| Integral nonlinearity (% of span) | at most 1 | 0.013 | 0.018 | 0.013 | channel, four blocks extracted | met |
| Input node movement, 0 to 10 nA (uV) | at most 1000 | 445 | 509 | 399 | channel, four blocks extracted | met |
| Zero-input output, no photocurrent and no dark current, mean less 3 sigma of 20 mismatch samples (% of full scale) | -2 to 2 | -0.032 | -0.026 | -0.027 | channel, four blocks extracted | met |
| Wake to integration start (us) | at most 5 | 4.00 | 4.00 | 4.00 | channel, four blocks extracted | met |
| First sample after wake against steady state (%) | at most 1 | 0.0008 | 0.0025 | 0.0018 | channel, four blocks extracted | met |
| Supply current, active, routed sequencer included (uA) | at most 100 | 41.1 | | | channel and routed sequencer on transistors | met |
| Supply current, powered down, routed sequencer included (nA) | at most 100 | | | 11.0 | channel and routed sequencer on transistors | met |
| Integrator OTA phase margin in the channel, worst phase (deg) | at least 55 | 88.2 | 89.4 | 86.9 | channel, four blocks extracted | met |
| Readout OTA phase margin in the channel, worst phase (deg) | at least 55 | 79.8 | 86.3 | 73.0 | channel, four blocks extracted | met |
| Bias settling after supply ramp and wake, worst of both ramps (%) | at most 1 | 2.5e-10 | 4.0e-7 | 3.5e-9 | bias extracted, two OTA loads | met |
| Input-referred noise, estimate from .noise (pA rms) | at most 20, stretch | 13.2 | 12.2 | 14.1 | channel, four blocks extracted | met (stretch) |
| Model transfer gain against the transistors (%) | at most 2 | 0.082 | 0.134 | 0.066 | model from block runs, channel | met |
| Model transimpedance, typical (Mohm) | 48.5 to 51.5 | 49.46 | | | model from block runs | met |
| Sequencer bench failures | 0 | 0 | | | RTL and model in Icarus | met |
| Unknown outputs after reset | 0 | 0 | | | RTL in Icarus | met |
| Detailed-route violations | 0 | 0 | | | stock flow | met |
| Setup slack, slow and fast, 5% derate (ns) | at least 0 | | 795.3 | 799.3 | routed sequencer, OpenSTA | met |
| Hold slack, slow and fast, 5% derate (ns) | at least 0 | | 0.349 | 0.139 | routed sequencer, OpenSTA | met |
| Integrator OTA phase margin, drawn block alone (deg) | at least 55 | 86.2 | 86.4 | 85.7 | integrator extracted | met |
| Readout OTA phase margin, drawn block alone, worst of track and transfer (deg) | at least 55 | 80.0 | 86.1 | 75.1 | readout extracted | met |
| Sample-and-hold nonlinearity over the ro_out range, drawn block alone (% of full scale) | at most 1 | 0.0054 | 0.0119 | 0.0068 | sample-and-hold extracted | met |
| Bias settling, drawn block alone, worst of both ramps (%) | at most 1 | 2.5e-10 | 4.0e-7 | 3.5e-9 | bias extracted | met |

The model row on transimpedance is the project's own, so that a planted fault in a block moves a figure of the model. The bias rows read one bench, benches/startup.spice, whose loads are two whole OTAs from circuits/ota.spice. Other figures from the same run are listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| Held output at 0 nA with dark current (mV) | 0.18 | -0.02 | 40.12 |
| Held output at 10 nA with dark current (mV) | 494.3 | 439.1 | 600.1 |
| Smallest ro_out over a frame (V) | 0.423 | 0.426 | 0.421 |
| Largest ro_out over a frame (V) | 0.971 | 0.898 | 1.098 |
| Zero-input output, no photocurrent and no dark current, mean plus 3 sigma of 20 mismatch samples (% of full scale) | 0.003 | 0.012 | 0.012 |
| Bias output current, each line (uA) | 1.994 | 1.659 | 2.438 |
| Wake delay of the routed logic on transistors, from the release of power_down (us) | 4.00 | | |
| Wake delay of the routed logic on transistors, from the rise of run (us) | 6.50 | | |
| Model's transistor reference, transimpedance (Mohm) | 49.42 | 43.91 | 56.00 |

The noise estimate counts each sampled noise once, as the charge frozen on its node reaches the held output, and refers the sum to the input through 50 us / Cint at that corner. The reference's own noise is left out. Its terms are below (pA rms, input-referred).

| Instant of sampling | tt | slow | fast |
|---|---|---|---|
| Reset release, cycle 0 | 10.2 | 9.38 | 11.0 |
| End of integration, cycle 50 | 8.24 | 7.62 | 8.74 |
| Top switch opening, cycle 60 | 1.59 | 1.61 | 1.57 |

### 1.1 Drawn blocks

The OTA is drawn once as a cell by `layout/ota.tcl` (71.1 by 49.0 um), and `layout/integrator.tcl` and `layout/readout.tcl` place it. In the cell the input pair is four 12.5 um units a side in ABBA over BAAB with dummies at the row ends, in its own n-well tied to the tail, the folding sinks are interdigitated ABBAABBA and the PMOS mirror and cascodes ABBA, an n-tap ring surrounds the PMOS devices and a p-tap ring the NMOS devices, and the high-impedance nodes are wired locally. The three column blocks are 120 um wide and carry vss, vdd, vref, power_down and their phase line as full-width metal3 lines in fixed slots along their bottom edge, so that they stack into a column and columns abut. Shared drawing primitives and the column constants are in `layout/draw.tcl`.

- The integrator (120 by 60 um) holds Cint as one MIM square beside the OTA, with the reset switch, its dummy and the clamp next to the plate.
- The readout (120 by 116 um) holds the four ratio capacitors as two rows of half-width units, Csa C2a C2a Csa under Csb C2b C2b Csb, so that the gain pair is in common centroid, with x and p drawn alike and shielded, and the switches, poly resistors, Ccomp and phase logic in a column at the right.
- The sample-and-hold (120 by 38 um) holds Ch as two MIM units drawn as mirror images, with out on metal4 along the top edge dropping straight onto the top transmission gate and its half-size dummies, whose gates are contacted from below so that no phase line runs beside out. The 200 kohm resistor stands as ten 20 um segments over the point where ro_out enters from the readout, and the phase logic fills the right.
- The bias (81.7 by 27.7 um) places its NMOS devices in one row, D XOI1 XOR1 XM2A XM1 XM2B XOR2 XOI2 D, so that the K = 2 pair and both pairs of output sinks share the centre of the unit diode XM1. The PMOS mirror is split into halves drawn ABBA between dummies, and the degeneration resistor is six res_high_po_0p69 segments in one row, of which the outer two are dummies. It sits outside the column.

In the same CI run each drawn block gave SIGNOFF PASS on its own configuration: zero DRC errors (antenna and density rules not run), an LVS match, its row met at tt, slow and fast, and its planted faults caught. The table below gives the figures that signoff printed.

| Block | Area (um2) | LVS | Extracted wiring (fF) | Planted faults |
|---|---|---|---|---|
| integrator | 7,200 | 35 devices, 9 ports | 475 | reset switch on vref (LVS) |
| readout | 13,920 | 95 devices, 11 ports | 929 | S_b2 gate on phi_z2 (LVS) |
| sample_hold | 4,560 | 30 devices, 6 ports | 194 | a dummy's gate on the switch phase (LVS) |
| bias | 2,265 | 24 devices, 5 ports | 162 | an output sink on the wrong line (LVS); start-up injector drain open, schematic and layout alike (startup row) |

![Drawn integrator](doc/figures/integrator_layout.png)

![Drawn readout](doc/figures/readout_layout.png)

![Drawn sample-and-hold](doc/figures/sample_hold_layout.png)

![Drawn bias](doc/figures/bias_layout.png)

The extracted wiring capacitance on the critical nets of each drawn block, from the netlists that signoff extracted (capacitance only) in the same CI run, is listed below against the layout budget of the design. Couplings are between the two nets named; totals are all wiring capacitance on a net. The OTA's nodes are named as the extraction names them inside each block.

| Block | Net or pair | Extracted (fF) | Budget |
|---|---|---|---|
| integrator | in, total | 7.27 | |
| integrator | in to vint | 4.72 | under 10 |
| integrator | vint, total | 25.1 | |
| integrator | vint to the OTA's mirror node, to pdb | 0.23, none extracted | |
| integrator | in_sense, total | 15.6 | |
| readout | x, total; p, total | 44.2; 53.2 | |
| readout | a to x across Csa; c to x across C2a | 3.79; 3.90 | under 5 each |
| readout | b to p across Csb; vref to p across C2b | 4.01; 3.98 | under 5 each, within 1 of the x side |
| readout | phi_z1 onto x; onto p | 0.063; 0.063 | under 1, matched within 0.1 |
| readout | any other phase line onto x or p | none extracted | under 1 |
| readout | vint, total; vsum, total | 10.4; 11.0 | |
| OTA in either block | mirror; fold1; fold2 | 15.3; 19.8; 18.7 | |
| OTA in either block | vcn; vcp; pdb | 12.2; 14.6; 13.7 to 13.8 | |
| OTA in either block | tail (its well over the substrate included) | 106 | |
| sample_hold | out, total | 12.9 | |
| sample_hold | out to bottom (beside Ch); to top_in | 6.75; 0.49 | |
| sample_hold | phi_top onto out; phi_top_b onto out | 0.157; 0.177 | under 1 |
| sample_hold | phi_bot, sample or ro_out onto out | 0.004; none; none | under 1 |
| sample_hold | sample onto the bottom plate | 0.99 | |
| bias | nbias, total; pbias, total | 32.7; 23.0 | |
| bias | nbias to pbias | 5.65 | |

The bottom plate's 0.99 fF from sample acts while the bottom-plate switch is open, and it is the same at every level, so it adds to the pedestal and not to the nonlinearity. The bias lost its estimated 20 and 10 fF on nbias and pbias when it was drawn, and the extraction carries 32.7 and 23.0 fF.

### 1.2 Sequencer, supply and model

The sequencer's clock enters one sky130_fd_sc_hd__or2_1 held high while the channel is powered down, and the frame registers sit behind the kit's clock gate, so no clock pin behind the input toggles in power-down. The stock flow leaves the or2 as the only load on clk (checked in the build by flow/check_clock.py). It places 98 cells and 16 taps on a 50 by 50 um die in about 3 minutes.

Both supply rows come from the routed netlist on the kit's cells, on the channel's supply, with the clock through the fixture's 1 kohm and its 5 ns edges resolved in 1 ns segments, Gear integration at reltol 1e-4, no device bypass and steps of 10 ns at most. The 40 kit cells of the routed netlist are listed in signoff/sequencer.cells.toml, which flow/cells.sh makes from the routed netlist and signoff compares with the list that the build makes, so that signoff simulates each from the kit's layout, extracted. The wires between the cells are not extracted. The power_down bench releases rst_n and keeps run low for 30 us at the fast corner, and its figure is the mean of the last 10 us. The active bench raises run after the reset synchronizer and runs wake, one whole frame at 10 nA and the start of the next at tt. It refuses a run whose power_down moves again, whose frames start other than 64 cycles apart or whose seven phase edges of the frame are off their cycles, so its figure also shows the routed logic keeping its count through a whole frame on transistors.

The model (model/channel_model.sv) carries a table of five or six levels for each stage, taken by the model bench from block runs of the extracted integrator, readout and sample-and-hold at the same corner, and a wake term from a run of the extracted bias. Each level is read 20 ns ahead of its phase edge, because the edge itself kicks vref. Over 64 levels at tt the model's endpoint nonlinearity is 0.0132%, beside 0.0128% for the transistors' six levels (`make linearity` on the sources of commit 7a2168f). In the CI run the planted Csa fault, which patches the readout's schematic and its layout script and rebuilds the layout, moved the model's transimpedance to 39.74 Mohm and the transistors' to 39.71 Mohm, so it is caught on both rows.

### 1.3 Frame-to-frame lag

The readout returns to track when zero rises, and its c node then falls back to vref through 250 kohm with a time constant of about 0.6 us, pulling vref, x and through Csa the integrator's nodes. With zero rising at cycle 62, two cycles before the integrator's reset opens, a 0 nA frame after a 10 nA frame read lower than after a 0 nA frame. zero now rises at cycle 61, and every other edge stays where it was. The lag bench (`make lag`, outside CI) gives the held output at 0 nA after a 10 nA frame against one after a 0 nA frame. The table below gives its figures on commit 7a2168f, and with the sequencer of commit d461358 (zero at cycle 62) on the same netlists.

| Lag, % of full scale | tt | slow | fast |
|---|---|---|---|
| zero rising at cycle 62 | -0.0326 | -0.0479 | -0.0175 |
| zero rising at cycle 61 | -0.0038 | -0.0041 | -0.0012 |

### 1.4 Crossings

The shortest bench of each block ran at the crossings of the supply and temperature range (ss at -20 C and 1.98 V, ff at 70 C and 1.62 V, ss with low R and C, ff with high R and C) and the transfer bench at ff, 70 C, 1.62 V, with the sequencer co-simulated and no mismatch sample. They were run again with every block drawn, on the working tree on top of commit 9a565b0, and every row that those benches feed was met. The figures and the run are in doc/crossings.rst. On the same drawn channel at the fast corner, ro_out dips to 0.421 V for about 30 ns when zero falls and stays under 0.45 V for 1.5 us after zero rises. `make edge-charge` bounds the charge that the off switches lose in that time at 0.70 uV of held output, 0.00014% of full scale against the 0.01% of review finding L-8, so the edge needs no fix. The zero-input output moved from -0.281% to -0.038% of full scale (mean less 3 sigma) when the integrator was redrawn, whose first layout carried 45 to 91 fF of wiring on each reset line. With today's layouts each drawn block adds about -0.024% at tt (`make zero-cause`, review finding L-9).

### 1.5 Sign-off

In the CI run of commit e2eaea5 every configuration gave SIGNOFF PASS: `signoff/frontend.toml` with all 21 gating rows met, the stretch noise row met too, and all 4 planted faults caught; `signoff/integrator.toml`, `signoff/readout.toml`, `signoff/sample_hold.toml` and `signoff/bias.toml` each with its row met and its faults caught; and the array's `signoff/array.toml` with its 14 rows met on the schematic and its planted fault caught, and `signoff/array_power_down.toml` with its row met on the schematic (section 2). The project's 233 tests passed. The CI run took 1473 s of wall time on 8 cores. The channel's sign-off took 1318 s, led by the active run and the planted faults that follow the rows, and the array's took 1303 s, led by its four transfer runs, which start with the drawn blocks while the flow runs.

signoff/pending holds two parts of the plan that are not built yet, the drawn column and array (with the column-edge shields and the extracted three-column slice that judges crosstalk between neighbours) and the in-node row with its low-offset integrator OTA, and one item that signoff cannot serve within CI's time, the array's mismatch draw at slow and fast (section 2).

## 2 Array of 16 Channels

Sixteen channels stand side by side as columns and share one bias, one vref input, one sequencer and one supply. Each column is the channel's drawn integrator, readout and sample-and-hold, joined as in the channel. The channel's bias feeds a sink row (circuits/bias_sinks.spice) through two OTA-like PMOS diodes, so the reference keeps its channel load, and the row's own diode, fed with 8 uA and clamped to vss in power-down, carries 32 sinks of 2 uA, one on its own line to each OTA. Four tapered inverter chains (circuits/phase_drivers.spice) take the sequencer's phases and drive the phase lines across the array. Until the array is drawn, circuits/array.spice carries the shared lines' estimated loads, split over the 16 column pitches: vref 20 ohm end to end, 0.9 ohm a pitch on each rail (5 mV at the far column at 40 uA a column), 150 ohm and 0.5 pF on each phase line, and 0.2 pF on each bias line. The array's vref pin needs a source of 62.5 ohm or less (1 kohm / 16), so that each channel sees the kick of the single channel.

```text
                  vref pin (source of 62.5 ohm at most), strapped across the array, 20 ohm end to end
                    |
 sequencer ---> +---+--------------+---------------+---------------+-- ... --+---------------+
 power_down     | phase drivers    | column 0      | column 1      |         | column 15     |
 reset_integ.   | (4 tapered       | integrator    | integrator    |         | integrator    |
 zero, sample   |  chains) --------+-> 4 phase lines, 150 ohm and 0.5 pF each ------------->|
                | bias (channel's) | readout       | readout       |         | readout       |
                |   | 2 x 2 uA     | sample_hold   | sample_hold   |         | sample_hold   |
                | sink row: diode, |   ^   ^       |   ^   ^       |         |   ^   ^       |
                | 32 sinks of 2 uA +---+---+-------+---+---+-------+-- ... --+---+---+       |
                |                  | 32 bias lines, one per OTA, 0.2 pF each                 |
                +------------------+---------------+---------------+-- ... --+---------------+
                                     in0    out0     in1    out1               in15   out15
```

The table below gives the array's rows, which are the project's own (signoff/array.toml, with the locked corners of signoff/array.limits.toml), from the same CI run as section 1. They judge what sharing adds, and the channel's rows in section 1 judge one channel. The transfer bench runs dark current off, power-down, wake and frames 1 to 3: channel 7 is at 10 nA throughout, and the other 15 are at 0 nA in frames 1 and 2 and at 10 nA in frame 3. vref comes through 62.5 ohm, vdd through 1 ohm, every column has its detector and a 1 pF ADC load, and the sequencer is co-simulated behind the phase drivers. At tt the transfer bench runs twice, and in each run every device of the 16 columns has its own mismatch draw, so a tt cell gives the worse of two samples. signoff takes two samples at the least (the plan's one draw a corner is refused), and two draws at each of the three corners took CI to 1737 s of the 1800 allowed (clean clone of commit daf4342), so the slow and fast rows run the array once without mismatch, under their own names (for example crosstalk_corners_pct), and that item stands in signoff/pending with a reason that starts with tool:. In the CI run of commit fae249a, with two draws at every corner, the worst slow and fast figures were 0.0016 and 0.0024% crosstalk, 0.043 and 0.032% gain spread and 0.081 and 0.261% zero-input output. The start-up and power-down rows run without mismatch, as the channel's own bias and power-down rows do. The Status column gives signoff's own words: the drawn blocks are extracted, and the sink row and the phase drivers are simulated from their schematics, because the array is not drawn yet.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Crosstalk through the shared nodes: channel 7 at 10 nA, frame 3 (others at 10 nA) less frame 2 (others at 0 nA) (% of full scale) | at most 0.05 | 0.0029 | 0.0016 | 0.0026 | met on the schematic |
| Gain spread: standard deviation of the other 15 channels' transimpedance, of their mean (%) | at most 0.33 | 0.036 | 0.0035 | 0.0032 | met on the schematic |
| Zero-input output, worst of the other 15 channels after a zero-input frame (% of full scale) | -2 to 2 | 0.155 | 0.076 | 0.262 | met on the schematic |
| Wake to integration start at the far column (us) | at most 5 | 4.0004 | 4.0005 | 4.0004 | met on the schematic |
| Channel 7's first sample after wake against frame 2 (%) | at most 1 | 0.0038 | 0.0139 | 0.0051 | met on the schematic |
| Array supply over frame 3, sequencer on its own supply (uA) | at most 1600 | 665 | | | met on the schematic |
| Slowest 10 to 90% phase edge at the far column (ns) | at most 10 | 1.33 | 2.02 | 1.25 | met on the schematic |
| Bias and sink row settling with 32 OTA loads, worst of both supply ramps and wake (%) | at most 1 | 9.3e-07 | 0.004 | 1.8e-07 | met on the schematic |
| Powered-down array with the routed sequencer on transistors (nA) | at most 1600 | | | 84.8 | met on the schematic |

crosstalk_pct counts the coupling through the shared nodes only (vref, the bias lines, the rails and the phase lines). Coupling between neighbouring columns needs the drawn array, which is not built yet. Two frames at equal inputs read 0.0028% of full scale apart (`make array-equal`, tt, no mismatch sample, on the sources of commit fae249a), so the time step resolves a tenth of the crosstalk limit. Other figures of the same run are below, with both tt samples (sample 1 first) where they differ. The slow and fast figures come from the runs without mismatch.

| Figure | tt | slow | fast |
|---|---|---|---|
| Mean transimpedance of the other 15 channels, frame 3 less frame 2 (Mohm) | 49.43 | 43.91 | 55.99 |
| in - vref over cycle 25 of frame 2, standard deviation of the 16 channels (mV) | 2.65, 1.53 | 0.11 | 0.08 |
| in - vref over cycle 25 of frame 2, range of the 16 channels (mV) | 9.7, 5.4 | 0.44 | 0.34 |
| Settled OTA bias current, each of the 32 loads (uA) | 2.05 | 1.67 | 2.53 |
| Bias output current into the sink row (uA) | 1.99 | 1.66 | 2.44 |

![Array transfer run](doc/figures/array.png)

The plot above is made from the same run (`make plots`): the 16 held outputs at tt in mismatch sample 1, channel 7 at 10 nA throughout and the others stepping to 10 nA for frame 3, and each of the other 15 channels' transimpedance against their mean in every transfer run. The two tt samples differ by their mismatch draws, and the slow and fast runs, without mismatch, show the spread that the shared lines alone leave.

The channel's offset bench prints in - vref over cycle 25 of its zero-input frame (in_offset_mv). Over its 20 mismatch samples it has a mean of -0.13, -0.20 and 0.03 mV and a standard deviation of 2.35, 2.52 and 2.24 mV at tt, slow and fast, against the 5 mV that the reference imager budgets between columns (A Silicon Current Sensing Amplifier and Organic Imager for an Optical Feedback OLED Display, section 4.3.1). Three standard deviations are about 7 mV, so the plan's row of 2.5 mV at 3 sigma is not met by today's integrator OTA. In the array's two transfer runs at tt the 16 in nodes spanned 9.7 and 5.4 mV. The row and the OTA of larger input-pair and mirror area stand in signoff/pending.

## 3 Use

The channel runs at the typical corner, printing its figures, with

    make channel

It runs the transfer, wakeup, noise, stability, offset and startup benches of `signoff/frontend.toml` side by side, one ngspice thread each, the offset bench at its nominal sample only, and prints each bench's figures and the rows that they feed. On 8 idle cores it took 159 s on commit 7a2168f (every block extracted), led by the transfer run, once the sequencer and the layouts were built (about a minute more on a clean clone). The supply, model, sequencer and flow benches are left to `make test`.

The tests, which are `signoff run` on each configuration in signoff/ beside the project's own tests, run with

    make test

`make test` is what CI runs (`.ci/run`). Both build the sequencer for d_cosim and the drawn blocks (build/layout, from layout/), and `make test` also builds the routed sequencer (build/flow, by flow/run.sh through the stock OpenROAD flow). The configurations run side by side. The channel's and the array's power-down configuration wait for the flow, and the array's transfer runs start while it runs. The longer runs below stay out of CI and record their results in doc/.

| Command | What it runs | Record |
|---|---|---|
| `make lag` | The lag bench at tt, slow and fast side by side: a 0 nA frame after a 10 nA frame against one after a 0 nA frame (about 2 minutes) | README section 1.3, doc/datasheet.rst section 5.2, doc/design_review.rst (L-7) |
| `make linearity` | The model's 64-level linearity record and 50 wake-up cycles, with parameters from a model bench run at tt, beside the transistors' six-level transfer run | doc/datasheet.rst, section 9 |
| `make crossings` | The shortest bench of each block at the four crossing corners of `crossings/crossings.toml`, and the transfer bench at ff, 70 C, 1.62 V. It also remakes doc/crossings_figures.rst with `crossings/tables.py`. | doc/crossings.rst |
| `make array` | The array's transfer bench (both mismatch samples) and start-up bench at tt side by side, printing their figures and rows (958 s, about 16 minutes, on the sources of commit fae249a with `make array-equal` beside it) | section 2 |
| `make array-equal` | The array's frames 2 and 3 at equal inputs at tt, which show that the time step resolves the crosstalk limit (929 s on the sources of commit fae249a) | section 2, doc/design_review.rst (R5-4) |
| `make edge-charge` | One frame at the fast corner, every block extracted, that adds up the charge lost by the readout's and the hold's off switches while ro_out is under 0.45 V, read through replicas of the extracted switches | doc/design_review.rst (L-3, L-8) |
| `make zero-cause` | The offset run at tt with the integrator alone drawn, the readout alone drawn and every block drawn, with the held output split by stage | doc/design_review.rst (L-9) |
| `make plots` | The datasheet's transfer, wake-up and array plots from the sign-off run's folders and build/linearity | doc/figures/ |
| `make layout-plot` | The pictures of the drawn blocks, doc/figures/*_layout.png, from the built GDS | |
| `make sequencer-cells` | Copies the routed sequencer's kit-cell list, made by flow/cells.sh, to signoff/sequencer.cells.toml after a flow change | |

## 4 Tools

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 with its d_cosim Icarus interface, Icarus Verilog 13, Magic 8.3 with the SKY130 device generators, Netgen and KLayout (which signoff calls for LVS and DRC), OpenROAD and Yosys with the stock OpenROAD flow under $FLOW_HOME, GNU make, and Python 3 with NumPy and pytest. The layout pictures need the klayout Python module ($PYTHON_EXE), and the datasheet plots need matplotlib. The SKY130 PDK is read from `$PDK_ROOT/sky130A`. Only a run whose last line is SIGNOFF PASS is signed off. The current verdicts are SIGNOFF PASS for the channel, for each of the four drawn blocks and for both array configurations, with the pending parts above printed after them.

## 5 Contents

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block: bias, ota, integrator, readout, sample_hold, the channel top level, and the array's sink row (bias_sinks), phase drivers and top level |
| layout/ | The shared drawing primitives and column constants, the OTA cell, the drawn integrator, readout, sample-and-hold and bias, and the script of their pictures |
| rtl/ | The sequencer, its source list and its d_cosim wrapper |
| flow/ | The stock-flow settings and constraints of the sequencer, the script that routes it, its clock input check, the reader of its reports and the script that lists its kit cells for sign-off |
| model/ | The real-number model of the channel and its Icarus benches |
| benches/ | ngspice decks (transfer, offset, wakeup, active, power_down, stability, loop, readout_loop, hold, startup, noise, lag, and the array's array_transfer, array_equal, array_startup and array_power_down), the channel and array fixtures and the routed sequencer's fixture, the photodetector model, the figure script measure.py, the model bench script model.py and the sequencer benches |
| signoff/ | The sign-off configurations of the channel, of each drawn block and of the array (array.toml, and array_power_down.toml for the power-down row), the array's shared cell list, the routed sequencer's kit-cell list, the locked limits and the pending list |
| crossings/ | The crossing corners, which include the channel's sign-off configuration, and the table script |
| edge/ | The edge-charge bench and its configuration |
| lag/ | The configuration of the lag bench |
| zero/ | The configurations and deck of the zero-input runs by drawn block |
| array_equal/ | The configuration of the array's equal-frames run |
| tests/ | Tests of measure.py (the array's figures in test_array_*.py), the model and its bench, the sequencer benches, the crossing tables, the sequencer synchronizers and the flow reports, test inputs (cases/) and the planted faults (faults/) |
| doc/ | The datasheet and its plot scripts, the design review table, the log of design failures, the crossing runs and the figures |
