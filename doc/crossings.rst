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

This section reads the run named in section 4, with the drawn integrator.
Every judged row is met at every crossing. To tell the layout apart from the
changes to the benches and the sequencer since the first crossing run (all
schematic), the offset bench at the four corners and the transfer bench at
fast_low_supply were also run with the integrator's schematic
(``signoff sim ... --schematic``, on commit db04e28, whose schematic
netlists are those of the run in section 4). The figures that moved are
compared below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Corner
     - Extracted integrator
     - Schematic integrator
   * - zero_output_pct
     - slow_high_supply
     - -0.23071
     - 0.015826
   * - zero_output_pct
     - fast_low_supply
     - -0.23949
     - 0.044503
   * - zero_output_pct
     - slow_low_rc
     - -0.17977
     - 0.032024
   * - zero_output_pct
     - fast_high_rc
     - -0.20451
     - 0.033214
   * - transimpedance_mohm
     - fast_low_supply
     - 55.876
     - 56.408
   * - inl_pct
     - fast_low_supply
     - 0.01868
     - 0.020186
   * - input_move_uv
     - fast_low_supply
     - 433.27
     - 427.43
   * - ro_out_min_v
     - fast_low_supply
     - 0.42835
     - 0.42807

With the extracted integrator the nominal held output at zero input moves by
about -0.25% of full scale (about -1.3 mV) at every crossing and changes
sign. The same shift is seen at the sign-off corners. Removing the extracted
wiring capacitance of reset_n and reset_integrator from the netlist of the
typical offset run brings the figure back from -0.26% to -0.05%, so the
slower edges of the drawn reset drivers change the charge split at reset
release that the dummy switch was sized for on the schematic. The shift
stays inside the 1.5 mV reset-injection line of the zero-output budget, and
the worst nominal figure, -0.24% at fast_low_supply, stands 1.76 points
inside the row's 2% limit. Note that the row itself is judged at sign-off on
its mismatch statistic, which this run does not give.

The transimpedance at fast_low_supply falls by 0.9% with the layout, to
55.88 Mohm, 3.1 Mohm under its upper limit, mostly through the 6.9 fF that
the drawn wiring adds between in and vint. The integral nonlinearity stays
near 0.02% and the input node moves 433 uV. The integrator's phase margin is
lowest at fast_low_supply, 85.9 deg, against 87.4 deg from the schematic in
the first crossing run. The readout, still a schematic, keeps its lowest
margin of 76.6 deg at the same corner. The settle error of the bias is at
most 3.7e-14% at every crossing, which is zero to the precision of the
simulation.

The output ro_out peaks at 1.104 V at fast_low_supply, 0.52 V under the
supply. Its lowest value over the last frame is 0.428 V with either
integrator netlist, at the zero edges. The edge-charge run at the fast
corner (``make edge-charge``) bounds what the off switches lose in such a
dip at 0.67 uV of held output. A dip 7 mV deeper raises the subthreshold
leakage of those switches by about 1.2 times (an estimate with a slope
factor of 1.3 at 70 C, not a run at this corner), so the bound stays two
orders of magnitude under the 50 uV that the edge-charge run allows.

6 Figures
---------

.. include:: crossings_figures.rst
   :start-after: .. Figures of every case
