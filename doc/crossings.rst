.. ===========================================================================
.. crossings.rst  Block benches at the crossings of the ranges
.. ===========================================================================

Crossings of the Supply and Temperature Range
=============================================

1 Corners
---------

The sign-off corners pair the slow process with low supply and cold, and the
fast process with high supply and heat. Each crossing corner below moves one
of those axes to the other end of the specification's range (1.62 to 1.98 V,
-20 to 70 C) and keeps the rest of its sign-off corner, so the supply is
crossed against the process, and the resistors and capacitors against the
transistors.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 12 36

   * - Corner
     - Process
     - Supply
     - Temp.
     - R and C
     - Taken from
   * - slow_high_supply
     - ss
     - 1.98 V
     - -20 C
     - high
     - slow, at the high supply
   * - fast_low_supply
     - ff
     - 1.62 V
     - 70 C
     - low
     - fast, at the low supply
   * - slow_low_rc
     - ss
     - 1.62 V
     - -20 C
     - low
     - slow, with low R and C
   * - fast_high_rc
     - ff
     - 1.98 V
     - 70 C
     - high
     - fast, with high R and C

The corners are defined in ``crossings/crossings.toml``, which includes
``signoff/frontend.toml`` and adds only these four corners. Cells, benches,
schematics and layout keys therefore come from the sign-off configuration,
and the drawn integrator is simulated from its layout here too. The file lies
outside ``signoff/``, so CI does not run it, and the locked tt, slow and fast
corners are unchanged.

2 Benches
---------

Each block is run with its shortest bench, once, with no mismatch sample. The
transfer bench is also run at fast_low_supply, where headroom and leakage are
worst together. The run times below are those of one ngspice run on one
thread in the run that section 5 discusses.

.. list-table::
   :header-rows: 1
   :widths: 18 14 42 26

   * - Block
     - Bench
     - What it simulates
     - Run time
   * - bias
     - ``startup``
     - Bias alone with its OTA loads. Supply ramp, power-down and wake, at
       tramp = 1 us and 100 us as the row bias_startup asks.
     - 1 to 3 s a ramp
   * - integrator and readout OTAs
     - ``stability``
     - Loop gain of each OTA in each feedback phase, Tian's method, AC.
     - 29 to 40 s
   * - sample_hold
     - ``offset``
     - Whole channel, wake through the synchronizers and one frame (73 us),
       zero input.
     - 39 to 63 s
   * - channel
     - ``transfer``
     - Whole channel, a settling frame and six frames at 0 to 10 nA
       (457 us), at fast_low_supply only.
     - 230 s

The sample and hold has no bench of its own. Of the channel benches that
switch it, ``offset`` simulates 73 us against 247 us for ``wakeup`` and
457 us for ``transfer``, and ``noise`` is a .noise estimate that does not
switch it. ``offset`` is therefore the shortest run that exercises the hold.

3 Run
-----

The integrator is drawn, and ``signoff/frontend.toml`` gives it a layout key,
so every bench that contains it simulates its extracted netlist
(capacitance only, extracted by signoff from ``build/layout/integrator.gds``).
The bias, readout and sample and hold are simulated from their schematics,
with junction areas and the estimated wire loads of their own files. The OTA
inside the readout comes from ``circuits/ota.spice``, which is shared with
the drawn integrator and carries no estimated wire load. The closing line of
every case names the blocks taken from their schematics, and section 4 lists
them by bench.

One command remakes the cases and the tables:

::

    make crossings

It builds the sequencer and the integrator layout, runs the 13 cases four at
a time, and records the commit, the start, the wall time and the CPU time of
the cases in ``build/crossings/run.txt``. Each case is one call of
``signoff sim``, for example

::

    signoff sim crossings/crossings.toml offset --corner slow_low_rc \
      --samples 0 -j 1 --out build/crossings/runs/offset.slow_low_rc

and its printed figures and row verdicts are kept in
``build/crossings/BENCH.CORNER.txt``. A case fails when signoff cannot run
it or a run gives no figures. A missed row does not stop the target and is
kept in that file.

When every case has run, ``crossings/tables.py`` reads the case files, the
run record and the rows of ``signoff/frontend.limits.toml``, and writes
``doc/crossings_figures.rst``, which holds the tables of sections 4 and 6.
The script stops with an error, and leaves the old file in place, on a
missing case file, a line it cannot parse, a missing figure or a row that
was not measured. The first sentence of section 4 names the run that made
the tables.

4 Results
---------

.. include:: crossings_figures.rst
   :end-before: .. Figures of every case

5 Discussion
------------

This section reads the run on commit ca8e465 of 2026-12-20, with the
drawn integrator. A run of the same cases on commit db04e28, which
differs only in the table script and this document, gave the same figures.
Every judged row is met at every crossing. To tell the layout apart from the
changes to the benches and the sequencer since the previous crossing run
(commit 9e6d8a7, all schematic), the offset bench at the four corners and the
transfer bench at fast_low_supply were run again on commit db04e28 with the
integrator's schematic (``signoff sim ... --schematic``), which no longer
carries estimated wire loads. The figures that moved are compared below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Corner
     - Extracted integrator
     - Schematic integrator
   * - zero_output_pct
     - slow_high_supply
     - -0.23351
     - 0.015826
   * - zero_output_pct
     - fast_low_supply
     - -0.24075
     - 0.044503
   * - zero_output_pct
     - slow_low_rc
     - -0.17951
     - 0.032024
   * - zero_output_pct
     - fast_high_rc
     - -0.20779
     - 0.033214
   * - transimpedance_mohm
     - fast_low_supply
     - 56.03
     - 56.408
   * - inl_pct
     - fast_low_supply
     - 0.018947
     - 0.020186
   * - input_move_uv
     - fast_low_supply
     - 434.14
     - 427.43
   * - ro_out_min_v
     - fast_low_supply
     - 0.42829
     - 0.42807

With the extracted integrator the nominal held output at zero input moves
by about -0.25% of full scale at every crossing and changes sign. The
schematic run of the same commit keeps the figures of the previous crossing
run, so the shift comes from the layout and not from the benches. The worst
nominal figure, -0.24% at fast_low_supply, stands 1.76 points inside the
row's 2% limit. Note that the row itself is judged at sign-off on its
mismatch statistic, which this run does not give.

The transimpedance at fast_low_supply falls by 0.7% with the layout, to
56.03 Mohm, 2.97 Mohm under its upper limit. The integral nonlinearity stays
near 0.02% and the input node moves 434 uV. The integrator's phase margin is
lowest at fast_low_supply, 85.9 deg, against 87.4 deg from the schematic in
the previous crossing run. The readout, still a schematic, keeps its lowest
margin of 76.6 deg at the same corner. The settle error of the bias is at
most 3.7e-14% at every crossing, which is zero to the precision of the
simulation.

The output ro_out peaks at 1.106 V at fast_low_supply, 0.51 V under the
supply. Its lowest value over the last frame is 0.428 V with either
integrator netlist. This is the dip at the zero and sample edges that is
already open against the 0.45 V floor for switched nodes. It is no row of the
specification and is not judged here.

6 Figures
---------

.. include:: crossings_figures.rst
   :start-after: .. Figures of every case
