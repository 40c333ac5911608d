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
and every drawn block is simulated from its layout here too. The file lies
outside ``signoff/``, so CI does not run it, and the locked tt, slow and fast
corners are unchanged.

2 Benches
---------

Each block is run with its shortest bench, once, with no mismatch sample. The
transfer bench is also run at fast_low_supply, where headroom and leakage are
worst together. The run times below are those of one ngspice run on one
thread in the run that section 5 discusses, with two cases at a time.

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
     - 6 s for both ramps
   * - integrator and readout OTAs
     - ``stability``
     - Loop gain of each OTA in each feedback phase, Tian's method, AC.
     - 23 to 38 s
   * - sample_hold
     - ``offset``
     - Whole channel, wake through the synchronizers and one frame (73 us),
       zero input.
     - 18 to 28 s
   * - channel
     - ``transfer``
     - Whole channel, a settling frame and six frames at 0 to 10 nA
       (457 us), at fast_low_supply only.
     - 129 s

The sample and hold has no bench of its own. Of the channel benches that
switch it, ``offset`` simulates 73 us against 247 us for ``wakeup`` and
457 us for ``transfer``, and ``noise`` is a .noise estimate that does not
switch it. ``offset`` is therefore the shortest run that exercises the hold.

3 Run
-----

Every block is drawn, and ``signoff/frontend.toml`` gives each a layout key,
so every bench simulates the extracted netlists (capacitance only, extracted
by signoff from ``build/layout/BLOCK.gds``). The wiring between the blocks
keeps the estimated loads of ``circuits/channel.spice``. The closing line of
every case names the blocks taken from their schematics, and section 4 lists
them by bench.

One command remakes the cases and the tables:

::

    make crossings

It builds the sequencer and the four layouts, runs the 13 cases four at a
time (``CROSSING_JOBS`` sets the number, and the run of section 4 used two),
and records the commit, the start, the wall time and the CPU time of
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

This section reads the run named in section 4, in which every block is
simulated from its extracted layout. Every judged row is met at every
crossing. The figures that moved most since the previous crossing run
(commit c0492ac, in which only the integrator was drawn) are compared below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Corner
     - Every block drawn
     - Integrator alone drawn
   * - zero_output_pct
     - slow_high_supply
     - -0.013752
     - -0.23071
   * - zero_output_pct
     - fast_low_supply
     - 0.009452
     - -0.23949
   * - zero_output_pct
     - slow_low_rc
     - -0.0059353
     - -0.17977
   * - zero_output_pct
     - fast_high_rc
     - 0.0058807
     - -0.20451
   * - pm_readout_deg
     - fast_low_supply
     - 74.88
     - 76.578
   * - transimpedance_mohm
     - fast_low_supply
     - 55.956
     - 55.876
   * - ro_out_min_v
     - fast_low_supply
     - 0.42583
     - 0.42835

The nominal held output at zero input now lies between -0.014% and 0.010%
of full scale at every crossing, against about -0.2% before. The earlier shift
came from the first integrator layout, whose reset lines carried 45 to 91 fF
of wiring each and changed the charge at reset release. The redrawn
integrator carries 4 to 19 fF there, and each drawn block now adds about
-0.024% at tt (finding L-9 of doc/design_review.rst, ``make zero-cause``).
Note that the row itself is judged at sign-off on its mismatch statistic,
which this run does not give.

The readout's phase margin is lowest at fast_low_supply, 74.9 deg with the
drawn readout against 76.6 deg from its schematic, and the integrator's
lowest is 87.1 deg at the same corner. The transimpedance at fast_low_supply
is 55.96 Mohm, 3.0 Mohm under its upper limit, with an integral
nonlinearity of 0.018% and an input move of 432 uV. The settle error of the
bias is at most 2.3e-9% at every crossing, which is zero to the precision
of the simulation.

The output ro_out peaks at 1.102 V at fast_low_supply, 0.52 V under the
supply. Its lowest value over the last frame is 0.426 V, when zero falls.
The edge-charge run at the fast corner (``make edge-charge``), where ro_out
falls further, to 0.421 V, bounds what the off switches lose while ro_out
is under 0.45 V at 0.70 uV of held output, against the 50 uV that the run
allows (finding L-8).

6 Figures
---------

.. include:: crossings_figures.rst
   :start-after: .. Figures of every case
