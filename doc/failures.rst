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

2 Benches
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
