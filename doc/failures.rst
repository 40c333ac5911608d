.. ===========================================================================
.. failures.rst  Design failures met and their fixes
.. ===========================================================================

Design Failures
===============

Each failure met while the channel was designed is listed with its cause and
its fix. Unless a section says otherwise, the figures in this log come from
block-level ngspice runs on the schematic, made while each block was sized
and not kept as benches. The figures that stand for the design are those of
``signoff run`` in the README.

1 Blocks
--------

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Block
     - Failure
     - Cause
     - Fix
   * - bias
     - A plain constant-gm core spread -25% to +35% over the corners.
     - R and mobility move together with temperature at the slow and fast
       corners.
     - The K side of the core is nfet_01v8_lvt, so the resistor also carries
       the threshold step between the two flavours. The spread is now about
       -19% to +19%.
   * - bias
     - The start-up kick node sat at 1.27 V and the injector stayed on.
     - One pull-up of W = 0.42 um, L = 8 um overpowered the sense device.
     - Two L = 20 um pull-ups in series and a stronger sense device
       (W = 2 um, L = 1 um).
   * - OTA
     - The reference diode and mirrors of pfet_01v8 needed about 1.2 V of
       gate drive and left no headroom at 1.62 V.
     - Threshold of the standard PMOS at the slow corner.
     - Every analog PMOS is pfet_01v8_lvt.
   * - OTA
     - The first cut moved the input node 0.89 mV at the typical corner.
     - gm of 28 uS against about 20 nA of output current at full scale.
     - Tail raised to 10 uA and the pair to W = 50 um, L = 1 um
       (0.40 to 0.49 mV).
   * - OTA
     - Phase margin fell at 1 pF load and unity feedback.
     - Mirror tops of L = 4 um put a pole near 3.6 MHz.
     - Mirror L reduced to 2 um.
   * - OTA
     - Supply current of 30 uA.
     - A sink-to-diode ratio of 12 instead of 7.
     - Ratio corrected, 17.3 uA at tt.
   * - readout
     - ro_out fell to -0.04 V at the start of transfer.
     - Node a stepped by up to 0.6 V through a hard switch into an almost
       unloaded ro_out, faster than the OTA could follow.
     - A 500 kohm res_high_po in the S_a2 path, and 250 kohm in the S_c
       path for the same step at the return to track.
   * - readout
     - A long S_a2 (L = 20 um) kicked the floating a-x-c chain by 0.13 V.
     - About 126 fC of gate charge.
     - A small switch with the resistor above.
   * - readout
     - Transfer-phase phase margin of 14 to 22 degrees at about 40 MHz.
     - With the S_a2 resistor, Csa floats at high frequency and the
       transfer loop becomes an unloaded follower.
     - Ccomp, a fifth 1 pF unit switched onto ro_out in transfer.
   * - readout
     - Break-before-make gaps collapsed to about 0 ns.
     - Long-channel delay taps gave slow edges, and every following stage
       switched at one threshold.
     - Each tap is two long inverters followed by two minimum inverters.
   * - sample_hold
     - x fell to -0.08 V when sample rose.
     - The previous held value shared its charge with ro_out.
     - 200 kohm res_high_po in series with the top gate.

2 Drawn Integrator Core
-----------------------

These failures were met while ``layout/integrator.tcl`` was drawn. Each was
found by Magic's full DRC on the built GDS or by ``signoff run
signoff/integrator.toml`` (DRC, LVS and extraction), and each fix is in the
script.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Check
     - Failure
     - Cause
     - Fix
   * - DRC
     - Metal1 minimum area (met1.6) on 16 devices.
     - The generator's lower gate pad of an L = 0.15 um device is
       0.29 x 0.23 um, under 0.083 um2, and only the upper pad is used.
     - The unused lower pad of every short device is grown downwards.
   * - DRC
     - Latch-up distance (LU.2, LU.3): diffusion more than 15 um from a tap
       in the middle of the mirror and sink rows.
     - The tap rings alone were too far from the bottom of the 8 and
       10.5 um devices once the track channels were inside the rings.
     - A tap strip runs under every row, joined to its ring at both ends.
   * - DRC
     - MiM spacing to unrelated metal3 (capm.11) at the via3 of in.
     - The in track ended 1.2 um from the bottom plate.
     - The via3 moved to 1.8 um from the plate.
   * - extraction
     - 46 fF between in and vint, 4.6% of Cint, enough to pull the
       typical transimpedance below its 48.5 Mohm limit.
     - Magic's sky130A extraction orders the MiM plane after metal4, so
       the metal4 strap over the whole top plate is counted against the
       metal3 bottom plate on top of the device's own capacitance. Moving
       the in track off the long spine changed it by only 1 fF.
     - The top plate is contacted along one 0.22 um strip at its edge
       (``ccov``), so metal4 covers little of the plate. 4.5 fF remained
       between in and vint, 0.45% of Cint. in is also kept off the spine
       and labelled beside the capacitor.
   * - LVS
     - The OTA's two fold-node wire estimates, ideal 5 fF capacitors in
       ``circuits/ota.spice``, have no device in the layout.
     - The OTA subcircuit is shared by the drawn integrator and the
       readout, which is still simulated from its schematic.
     - The two estimates were removed. The readout's fold nodes carry only
       their device capacitance (about 50 fF each), and its other wire
       estimates stay in ``circuits/readout.spice``.
   * - LVS
     - in and vint shorted once Cint moved above the NMOS row and in came
       to its right edge on metal4.
     - The generator draws the bottom plate's own metal4 strip along the
       right edge whatever ``bconnect`` says, and the in strap crossed it.
     - in reaches the top plate's contact strip over the top edge of the
       plate. The move cut the cell from 15,400 to 12,800 um2, and in to
       vint is now 6.9 fF.

3 OTA Cell and Column Blocks
----------------------------

These failures were met while the OTA was drawn once as a cell
(``layout/ota.tcl``) and the integrator was redrawn on it in the column
format. Each was found by signoff's DRC, LVS or extraction of the built GDS,
and the capacitances given are from those extractions of the layout as it
then stood (capacitance only), not kept as runs.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Check
     - Failure
     - Cause
     - Fix
   * - LVS
     - 15 pfet_01v8_lvt in the OTA layout against 11 in the schematic.
     - The two halves of top1 (and of top2) were not joined, so the split
       mirror made two series stacks that do not merge.
     - Metal3 links join the halves between the mirror and cascode rows.
   * - DRC, LVS
     - Metal1 area (met1.6) in 108 places and open drains in the OTA.
     - The generator's ``viadrn`` sets the metal1 of the left strip and
       ``viasrc`` the right, the opposite of what the script assumed.
     - The strip mapping was swapped after checking it on generated
       devices.
   * - DRC
     - poly.2 in 20 places once the sinks moved over XMNB.
     - XMNB's upper gate poly was 0.12 um from the sinks' lower pads.
     - The sinks were raised by 0.4 um.
   * - DRC, LVS
     - met3.2, then met3.6 and an open source on an NMOS cascode.
     - Fold stub heights were fixed numbers left behind when the fold lines
       moved, and the fold2 line then ended short of a cascode's via.
     - The stubs use the fold-line positions, and each fold line runs to
       its furthest stub.
   * - extraction
     - fold1 and fold2 at 32 and 30 fF in the first OTA cell.
     - The fold lines ran 0.4 um apart along 63 um, the vbn gate bar ran
       beside them, and the drain strips carried metal1 over their whole
       length.
     - The lines are 1.6 um apart, the sink gates are joined above the
       sinks, and high-impedance strips keep metal1 only where their via
       lands (19.8 and 18.7 fF).
   * - build
     - The integrator script stopped with ``can't set "gate(a)": variable
       isn't array``, and the previous GDS stayed in place.
     - Every name in a block script is global, and a loop had already set
       ``gate`` as a scalar. Magic exits 0 after a Tcl error.
     - The arrays were renamed, and ``make layout`` deletes the GDS before
       each build and checks that a new one was written.
   * - DRC
     - Metal3 minimum area (met3.6) at the via stack of in.
     - A via3 on a via2 leaves 0.16 um2 of metal3.
     - The metal3 there is grown to 0.4 x 0.7 um.
   * - LVS
     - The planted reset-switch fault was caught for the wrong reason, a
       floating metal1 island.
     - The generator takes the via anchor from the first character of
       ``viadrn``, and ``expr`` turned ``+1`` into ``1``, so one bottom via
       was centred on its strip.
     - The anchors are passed as strings. The fault now gives a clean slip
       that LVS reports as in missing one source.

The readout was then drawn on the same cell (``layout/readout.tcl``). Its
capacitances and margins below come from signoff's extraction and loop
bench on the layout as it then stood, not kept as runs.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Check
     - Failure
     - Cause
     - Fix
   * - LVS
     - x and p shorted to vss.
     - The grounded lines beside the top-plate strips took the wrong sign
       at their channel end and crossed the straps.
     - The sign was corrected.
   * - DRC, LVS
     - met1.2 in 105 places and a floating n-well under the phase logic.
     - The tie stubs started at the tap ring's outline, but the tap bar's
       metal1 lies 0.05 um inside it, which left slivers and an open to
       vdd.
     - The stubs start at the bar's centre line at its own width.
   * - DRC
     - Metal3 minimum area (met3.6) at stacked vias.
     - A via2 under a via3 had only its 0.4 x 0.4 um metal3 pad.
     - The pad is stretched to 0.4 x 0.6 um.
   * - LVS
     - Each poly resistor extracted as one 25 um segment.
     - The segment count was passed to the generator as 20.0, a float,
       and it then drew one segment.
     - The count is an integer. Ra2 and Rc are 20 and 10 segments, which
       LVS merges to l = 500 and 250 um. The kit adds about 590 ohm of
       contact to each segment, so both simulate about 2% high.
   * - extraction
     - 5.8 fF from a to x in a trial array, over the 5 fF budget.
     - Magic counts the fringe of each metal4 top-plate strip onto its own
       bottom plate.
     - A grounded metal4 line runs 0.3 um beside each strip, and the
       straps are 1.6 um off the rows. a to x is now 3.8 fF, at the cost
       of about 10 fF more from x to vss.
   * - loop bench
     - The transfer-phase margin of the drawn readout read 446 degrees.
     - The straps of x and p ran side by side and coupled 11 fF, which
       closed a second loop through the OTA's non-inverting input that
       the break at x_sense does not open, and the phase unwrapped past
       360 degrees.
     - A grounded line between them cut x to p to 0.17 fF. The margin
       reads 86.5 degrees at tt.
   * - extraction
     - 2.9 fF from vint to vsum, which adds across Cint once the channel
       joins them.
     - The two lines ran side by side down the readout's bus.
     - A grounded line between them cut it to 0.14 fF.

4 Benches
---------

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Bench
     - Failure
     - Cause
     - Fix
   * - sequencer
     - The sequencer ran up to twice as fast as the clock in ngspice.
     - The input bridge had a band between its low and high thresholds, a
       timepoint inside it gave the unknown state, and 0-x-1 counts as two
       rising edges in Verilog.
     - One threshold at half the supply.
   * - startup
     - Probe currents rang by 7% from point to point.
     - Trapezoidal integration.
     - Gear integration in the start-up bench.
   * - startup
     - A bias with its start-up removed scored only 5.7% at the slow corner.
     - It settled at leakage and compared well with itself.
     - A settled output below 0.2 uA scores 100%.
   * - startup
     - Power-down current read 6.2 nA instead of 0.46 nA.
     - The averaging window caught the gate charge of the wake edge.
     - The window ends 10 ns before the edge.
   * - stability
     - The loop over the phase copies wrote no files and left every probe
       idle.
     - ngspice reads ``$phase.dat`` and ``@vprobe_$phase[acmag]`` as other
       variable names.
     - The variable is written ``{$phase}`` inside a longer word.
   * - noise
     - Every .noise analysis aborted.
     - The reference sources used as noise inputs had no AC value.
     - ``AC 0`` on each reference source of the phase copies.
   * - transfer
     - The photocurrent stepped at cycle 59, 8 us into the integrator
       reset, although the bench said 2 us.
     - The deck's comment and its PWL times disagreed.
     - The steps moved to cycle 53, 2 us into the reset.
   * - ``tests/test_measure.py``
     - With the release of power_down moved to 5 us, input_move read
       296.25 uV against a known 300 uV in two synthetic runs.
     - Rounding on the 0.05 us grid dropped an end sample of the cycle-49
       window.
     - The synthetic window keeps half a step of margin at each end.
   * - edge charge
     - The edge-charge run stopped at 71 us and took its frame from 7 us.
     - The deck and its figure script were written for the release of
       power_down at 3 us, before the run synchronizer moved it to 5 us,
       so the frame's last zero edge fell outside the run.
     - The run stops at 74 us, and ``edge_charge()`` takes the frame from
       the fall of reset_integrator and refuses a run that ends before
       cycle 63.5. The rerun at the fast corner gave the same bound,
       0.67 uV.
   * - wakeup, routed
     - With the routed sequencer on the kit's cells the run had not
       finished after 25 minutes at the typical corner.
     - The 1,212 transistors of the routed sequencer make each time point
       about ten times dearer than the channel alone (20 us runs with
       ``rusage``: 2,110 accepted points and 16,597 iterations of 12.7 ms).
     - The powered-down lead-in is 20 us, so the 10 us window starts 10 us
       after reset (at the fast corner the front end's current there is
       0.15 nA above its value at 40 to 50 us), and the largest step is
       100 ns. The run still took over an hour a corner.
   * - wakeup, routed
     - The routed sequencer released power_down and then raised it again
       within 1 ns, or lost its state at the end of the wake count, in
       12 us runs at reltol 1e-3 with trapezoidal or Gear integration, and
       at reltol 1e-4 with Gear and the clock as a PULSE source. The
       netlist itself passes the synchronizer bench in Icarus with the
       kit's cell models.
     - The simulator stepped across the 5 ns clock ramp at the or2 input
       in 1 to 2 ns, and with the trapezoidal rule the cells' fast nodes
       rang, so the clock gate behind the or2 made false edges.
     - Gear integration at reltol 1e-4, and the clock ramp written as a
       PWL in 1 ns steps so that every edge is resolved. The 12 us run
       then gave power_down on the third edge after run and
       reset_integrator 4 cycles later, as in Icarus. ``wakeup()`` refuses
       a run in which power_down moves again or frames are not 64 cycles
       apart.
   * - wakeup, routed
     - In the sign-off run of commit b9c3563 the wakeup run had not finished
       after 60 minutes at any corner.
     - With eight runs sharing the machine and Gear at reltol 1e-4, the
       0.5 ns clock segments and the routed cells cost about 11 s for each
       microsecond of the frames.
     - Device bypass (most cells do not move between clock edges) and 1 ns
       clock segments, each checked in a 12 us run to give the same logic
       timing. Alone they cut that run from 116 s of analysis to 90 s and
       106 s. The bench is allowed 120 minutes.
   * - wakeup, routed
     - With bypass and 1 ns clock segments the routed run finished in about
       50 minutes a corner on commit 18b15ea, but its frames were 71, 67 and
       72 us apart at tt, slow and fast, and ``wakeup()`` refused the runs.
       reset_integrator rose 58 cycles after it fell instead of 51. The
       same routed netlist (6_final.v) runs every frame phase to the cycle
       in the sequencer bench in Icarus with the kit's cell models, whose
       unit delays only miss five reset-level checks taken 1 ps after
       rst_n falls.
     - The logic lost its count in ngspice over the frames. The 12 us runs
       that cleared bypass and the 1 ns segments covered the wake count
       only.
     - The three attempts above are the record. The wakeup bench went
       back to the co-simulated sequencer, and the routed netlist later
       moved into two short benches of its own, ``power_down`` and
       ``active``, which replaced the routed wakeup run. The 32.9 nA once
       recorded for the routed netlist alone most likely came from a
       window that ran past the rise of run.
   * - wakeup, routed
     - ngspice stopped on the clock source: the repeat start time of the
       PWL did not match any of its points.
     - The repeat time was given as 1u and the point as 1000n, which do not
       compare equal as floating-point numbers.
     - The point is written 1u as well.
   * - active, routed
     - In the first active run at tt (channel with the integrator
       extracted and the other blocks schematic, Gear at reltol 1e-4, no
       bypass, largest step 100 ns, 22 minutes; not kept) the phases after
       cycle 51 came two cycles late. sample fell at cycle 62, zero rose at 64, and the next
       frame did not start.
     - The routed sequencer alone, with the same settings, showed count[0]
       and count[1] falling 0.74 ns into a clock ramp at 15 and 62 us,
       2.5 ns before the gated clock rose and 998 ns after the last edge
       at those registers, so no timing path was involved. In that one
       step the register's master, slave and input nodes all moved, while
       stack nodes inside the kit's cells, which have no junction areas
       and almost no capacitance, sat at -0.15 V and 2.28 V after steps of
       up to 100 ns.
     - The largest step is 10 ns in both routed benches. The sequencer
       alone then kept every phase edge on its cycle through a whole
       frame, and the active run at tt checks all seven phase edges of
       its frame. KLU takes back about a fifth of the time.
   * - model
     - With the readout drawn, the model bench stopped at every corner:
       ``cells.spice holds no subcircuit ota``.
     - The bias run and the readout sweep load the bias with OTAs, which
       the bench took from the netlist. Once both OTA blocks are
       extracted flat, the netlist holds no ota subcircuit.
     - The bench takes its load OTA from circuits/ota.spice when the
       netlist has none (``load_cells``, tested).
   * - transfer
     - With the readout drawn, a transfer run at tt hit the bench's
       10-minute limit at a load average of 6 (5 min 45 s of CPU).
     - The limit had been set on an idle machine.
     - ``minutes`` is 20, and the deck now allows 50 ns steps (below).
   * - ``make test``
     - On a clean clone the stock flow stopped after its floorplan with
       ``No rule to make target 2_1_floorplan.sdc``.
     - The configurations now run side by side from a parallel make with
       keep-going, and the flow's own make inherited those flags through
       MAKEFLAGS. Its rules rely on a serial make.
     - ``flow/run.sh`` clears MAKEFLAGS, MFLAGS and MAKELEVEL before it
       calls the flow.
   * - sign-off time
     - The first timed sign-off of the channel with the routed benches
       would have taken CI past 30 minutes.
     - signoff starts the runs in the order of the locked rows, so the
       active run, the longest at about 15 minutes, waits for the transfer,
       60 offset and wakeup runs. The transfer, offset and wakeup decks
       also took steps of 10 ns at most, because ngspice caps the step at
       the print step.
     - Those decks and the model bench's runs allow 50 ns steps. The
       transfer deck of a sign-off run at tt (integrator extracted, readout
       schematic), run again by hand with each step limit, took 89 s
       instead of 181 s and gave the same figures within 0.1% (input_move
       439.9 against 440.4 uV). The
       channel's configuration gets every core, and the drawn blocks run
       beside it while the flow builds.
   * - ``benches/measure.py``
     - The new refusal of a wakeup run whose power_down moves again refused
       every co-simulated run.
     - The co-simulated sequencer's outputs start low and rise under reset,
       so power_down rose once before the release.
     - Only a rise after the release is refused, with a test of the rise
       under reset.

5 Drawn Sample-and-Hold and Bias, and Frame Timing
--------------------------------------------------

These failures were met while ``layout/sample_hold.tcl`` and
``layout/bias.tcl`` were drawn and while the frame-to-frame lag (review
finding L-7) was removed. The hold figures come from runs of the ``hold``
bench on the extracted sample-and-hold, and the lag figures from runs of
the lag bench (``benches/lag.spice``) with every block extracted, both made
while the design was chosen and not kept. The model and supply figures
name their CI runs.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Part
     - Failure
     - Cause
     - Fix
   * - sample_hold layout
     - Trimming the metal1 of each switch strip to its via end, to cut the
       coupling from out to top_in, broke the metal1 spacing and area
       rules and left top_in open in LVS.
     - The 1 um switches are too short for a trimmed strip and a via at
       each end, as the OTA draws them.
     - Full strips kept. out couples 0.49 fF to top_in, which the hold
       sees as a fixed share of its own swing.
   * - ``hold``
     - With steps of up to 10 ns the bench read an INL of 0.0093% at tt,
       against 0.0057 to 0.0067% with steps of 5, 2 and 1 ns.
     - The switch edges and their charge were not resolved.
     - Steps of 2 ns at most, about 20 s of analysis a corner.
   * - ``lag``
     - The first lag measurement read in - vref as 3.13 mV instead of
       0.21 mV in the reference frame.
     - It read in and vint at the half-supply crossing of
       reset_integrator, and the edge itself kicks in by about 3.7 mV
       within 0.1 ns.
     - in and vint are read 20 ns ahead of that crossing, and the test
       plants such a kick. The first test had used a 50 ns grid, which
       interpolated across the kick, and now uses 10 ns.
   * - frame timing
     - Moving the fall of sample to cycle 59 and the rise of zero to cycle
       60 turned the lag positive, +0.0148% of full scale at slow and
       +0.0032% at tt.
     - With eight cycles of tracking the hold kept 65 uV of the previous
       frame's 439 mV (25 uV with nine cycles).
     - sample still falls at cycle 60 and zero now rises at cycle 61. The
       lag is then -0.0041% at slow, -0.0038% at tt and -0.0012% at fast
       (design review, L-7).
   * - ``model``
     - With the sample-and-hold drawn, the model's hold pedestal read
       -1.05 mV at tt in the CI run of commit 300856d (model from block
       runs of the extracted blocks), against -0.116 mV with the
       schematic hold, while
       the channel on transistors held 0.18 mV with dark current alone.
     - The bench read ro_out - vref at the half-supply crossing of
       sample, where the opening bottom-plate switch had already kicked
       vref by about 1 mV through its 1 kohm source. The readout's
       output and input levels were read at their edges the same way.
     - Each stage level is read 20 ns ahead of its phase edge
       (``EDGE_LEAD``), with tests that plant such a kick. The pedestal
       then reads 0.008 mV at tt (CI run of commit 7a2168f).
   * - supply rows
     - With every analog block drawn, signoff still printed the two
       supply rows as met on the schematic.
     - The routed sequencer's kit cells were simulated from the kit's
       SPICE netlist, with no layout extracted.
     - The configuration lists those cells (signoff/sequencer.cells.toml,
       made by flow/cells.sh from the routed netlist) with their kit
       layouts extracted. The active run took 1138 s instead of 987 s in
       the CI runs of commits 300856d and fec670c.

6 Array of 16 Channels
----------------------

The failures below were met while the array and its benches were built.
Their figures come from single runs of the array benches at tt with no
mismatch sample (``signoff sim ... --samples 0``), made while the bench was
tuned and not kept.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Block
     - Failure
     - Cause
     - Fix
   * - array bench
     - The array transfer run took 21 minutes at tt on one thread with
       12,667 time steps, and six such runs with the channel's sign-off
       would not fit in CI.
     - About 100 ms a step for 16 extracted columns, and more than half of
       the steps sit on the 5 ns edges of the 1 MHz bench clock.
     - reltol = 1e-3 in signoff/array.toml (9,830 steps, 16 minutes under
       load). Against reltol = 1e-4 every held output moved by at most
       0.006% of full scale, by the same in each frame to within 0.003%.
   * - array bench
     - With the bench clock made by a digital oscillator (d_osc), so that
       its edges set no analog breakpoints, the run was 30% shorter but
       stopped at 199 us with the co-simulation's "time reversal" error.
     - The oscillator schedules its edges ahead, so an analog step that
       ends on a clock edge can be rejected after the co-simulated
       sequencer has already been advanced to it, and Icarus cannot step
       back.
     - The analog bench clock of the channel's benches is kept. Its edges
       reach the sequencer through the adc_bridge, and no run with it has
       stopped this way.
   * - array bench
     - With steps of up to 100 ns the two frames at equal inputs
       (``make array-equal``) read 0.0128% of full scale apart, against
       the 0.005% that the crosstalk figure needs.
     - Not isolated further. The longer steps leave an error in the held
       output that is not the same in each frame.
     - Steps of up to 50 ns, as in the channel's benches, with which the
       two frames read 0.0028% apart.
   * - array configuration
     - In the first CI trial the array's transfer and start-up benches ran
       at tt alone.
     - signoff runs a row with samples at the typical corner unless the
       row names its corners.
     - Every sampled array row names tt, slow and fast.
   * - array configuration
     - With six array transfer runs, CI took 1758 s on a clean clone of
       commit d77af63, against the 30 minutes allowed.
     - The array's configuration held the power-down row, whose deck
       needs the routed sequencer, so all its runs waited about 3 minutes
       for the flow while the cores stood idle.
     - The power-down row moved to signoff/array_power_down.toml, which
       waits for the flow, and signoff/array.toml starts with the drawn
       blocks. CI then took 1406 s (commit fae249a).
   * - array configuration
     - The same six transfer runs took CI to 1737 s on a clean clone of
       commit daf4342, 63 s under the 30 minutes allowed.
     - The runs are the same as in the 1406 s run, so the machine ran
       slower that time, and the six array runs of about 14 minutes of one
       thread each leave no margin beside the channel's sign-off.
     - The transfer rows draw mismatch at tt (two runs) and run slow and
       fast once without it, and the start-up and power-down rows run
       without mismatch. CI then took 1473 s (commit e2eaea5).
