.. ===========================================================================
.. failures.rst  Design failures met and their fixes
.. ===========================================================================

Design Failures
===============

Each failure met while the channel was designed is listed with its cause and
its fix. The figures in this log come from block-level ngspice runs on the
schematic, made while each block was sized and not kept as benches. The
figures that stand for the design are those of ``signoff run`` in the README.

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

3 Benches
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
     - Not fixed. The three attempts above are the record. The wakeup
       bench in sign-off runs the channel with the co-simulated sequencer
       again, so its supply currents are the front end's alone, and the
       routed run is kept as ``make wakeup-routed`` (routed/routed.toml).
       The power-down current of the routed netlist alone, 32.9 nA at ff,
       70 C, 1.98 V from a 24 us run with Gear at reltol 1e-4 and 0.1 ns
       clock points (not kept as a bench), stands in signoff/pending as the
       best figure.
   * - wakeup, routed
     - ngspice stopped on the clock source: the repeat start time of the
       PWL did not match any of its points.
     - The repeat time was given as 1u and the point as 1000n, which do not
       compare equal as floating-point numbers.
     - The point is written 1u as well.
   * - ``benches/measure.py``
     - The new refusal of a wakeup run whose power_down moves again refused
       every co-simulated run.
     - The co-simulated sequencer's outputs start low and rise under reset,
       so power_down rose once before the release.
     - Only a rise after the release is refused, with a test of the rise
       under reset.
