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
schematics and any layout key therefore come from the sign-off configuration,
and a block drawn later is simulated from its layout here too. The file lies
outside ``signoff/``, so CI does not run it, and the locked tt, slow and fast
corners are unchanged.

2 Benches
---------

Each block is run with its shortest bench, once, with no mismatch sample. The
transfer bench is also run at fast_low_supply, where headroom and leakage are
worst together. The run times below are those of one ngspice run on one
thread in the run of section 3.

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
     - 2 to 3 s a ramp
   * - integrator and readout OTAs
     - ``stability``
     - Loop gain of each OTA in each feedback phase, Tian's method, AC.
     - 22 to 39 s
   * - sample_hold
     - ``offset``
     - Whole channel, wake and one frame (71 us), zero input.
     - 27 to 32 s
   * - channel
     - ``transfer``
     - Whole channel, six frames (391 us), 0 to 10 nA, at fast_low_supply
       only.
     - 144 s

The sample and hold has no bench of its own. Of the channel benches that
switch it, ``offset`` simulates 71 us against 247 us for ``wakeup`` and
391 us for ``transfer``, and ``noise`` is a .noise estimate that does not
switch it. ``offset`` is therefore the shortest run that exercises the hold.

The row zero_output is judged at sign-off on 3 sigma of 20 mismatch samples.
The crossings run the offset bench once without mismatch, so its figure is
the nominal held output, held here to the row's limit of -2 to 2% of full
scale as a figure and not as the row's statistic.

3 Run
-----

The figures in this document come from one run of

::

    make crossings

on 2026-12-20 at 18:12 UTC, on commit 9e6d8a7 of this tree. All four blocks
were simulated from their schematics, with junction areas and estimated wire
loads. The integrator is not drawn yet, so no extracted netlist was used. The
13 cases ran four at a time and took 137 s of wall time (6 min 14 s of CPU).

Each case is one call of ``signoff sim``, for example

::

    signoff sim crossings/crossings.toml offset --corner slow_low_rc \
      --samples 0 -j 1 --out build/crossings/runs/offset.slow_low_rc

and its printed figures and row verdicts are kept in
``build/crossings/BENCH.CORNER.txt``. The target fails when a case cannot
be run or a run gives no figures. A missed row does not stop it and is kept
in that file.

4 Results
---------

Every case ran, and every row that its bench feeds is met at every crossing.
The table below gives the worst figure of each row.

.. list-table::
   :header-rows: 1
   :widths: 18 24 12 12 12 12 10

   * - Row
     - Limit
     - slow_high_supply
     - fast_low_supply
     - slow_low_rc
     - fast_high_rc
     - Status
   * - bias_startup (%)
     - at most 1
     - 1.2e-14
     - 3.7e-14
     - 1.9e-14
     - 1.2e-14
     - met
   * - phase_margin_integrator (deg)
     - at least 55
     - 89.35
     - 87.40
     - 88.59
     - 88.44
     - met
   * - phase_margin_readout (deg)
     - at least 55
     - 85.04
     - 76.53
     - 84.63
     - 80.38
     - met
   * - zero_output, nominal (% of full scale)
     - -2 to 2
     - 0.0158
     - 0.0445
     - 0.0320
     - 0.0331
     - met
   * - transimpedance (Mohm)
     - 42 to 59
     -
     - 56.41
     -
     -
     - met
   * - inl (%)
     - at most 1
     -
     - 0.0198
     -
     -
     - met
   * - input_move (uV)
     - at most 1000
     -
     - 429.7
     -
     -
     - met

The row transimpedance_typical (48.5 to 51.5 Mohm) holds at the typical
corner only. ``signoff sim --corner`` judges every row of a bench at the
corner it is given, so the transfer case prints it as missed at
fast_low_supply (56.41 Mohm). That verdict does not apply and is not counted.

At fast_low_supply the transimpedance stands 2.6 Mohm under its upper limit,
against 56.45 Mohm at the fast corner, so the supply hardly moves it and the
low capacitor corner sets it. The integral nonlinearity rises from 0.012% at
the fast corner to 0.020%, and ro_out still peaks at 1.11 V, 0.51 V under
the supply.

The lowest ro_out over the last frame at fast_low_supply is 0.428 V, against
0.435 V at the fast corner. This is the dip at the zero and sample edges
that is already open against the 0.45 V floor for switched nodes. It is no
row of the specification and is not judged here.

5 Figures
---------

Every figure that the benches printed is listed below, at the four crossing
corners. The start-up bench printed the following at tramp = 1 us.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - slow_high_supply
     - fast_low_supply
     - slow_low_rc
     - fast_high_rc
   * - twake (s)
     - 4.7003e-05
     - 4.7003e-05
     - 4.7003e-05
     - 4.7003e-05
   * - ibias_end (A)
     - 2.066e-06
     - 2.4893e-06
     - 2.3974e-06
     - 2.1386e-06
   * - idd_pd (A)
     - -1.1674e-11
     - -4.5567e-10
     - -4.9493e-12
     - -4.8724e-10
   * - ramp_end_us
     - 2
     - 2
     - 2
     - 2
   * - wake_us
     - 47.003
     - 47.003
     - 47.002
     - 47.003
   * - idd_bias_ua
     - 2.066
     - 2.4893
     - 2.3974
     - 2.1386
   * - bias_idd_pd_na
     - 0.011675
     - 0.45567
     - 0.0049493
     - 0.48724
   * - ibias_int_ua
     - 1.7105
     - 2.291
     - 2.2029
     - 1.7593
   * - ibias_readout_ua
     - 1.7105
     - 2.291
     - 2.2029
     - 1.7593
   * - settle_error_pct
     - 1.238e-14
     - 3.6972e-14
     - 0
     - 1.2037e-14

At tramp = 100 us the start-up bench printed the following.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - slow_high_supply
     - fast_low_supply
     - slow_low_rc
     - fast_high_rc
   * - twake (s)
     - 0.000146
     - 0.000146
     - 0.000146
     - 0.000146
   * - ibias_end (A)
     - 2.066e-06
     - 2.4893e-06
     - 2.3974e-06
     - 2.1386e-06
   * - idd_pd (A)
     - -1.1675e-11
     - -4.5567e-10
     - -4.9304e-12
     - -4.8724e-10
   * - ramp_end_us
     - 101
     - 101
     - 101
     - 101
   * - wake_us
     - 146
     - 146
     - 146
     - 146
   * - idd_bias_ua
     - 2.066
     - 2.4893
     - 2.3974
     - 2.1386
   * - bias_idd_pd_na
     - 0.011675
     - 0.45567
     - 0.0049304
     - 0.48724
   * - ibias_int_ua
     - 1.7105
     - 2.291
     - 2.2029
     - 1.7593
   * - ibias_readout_ua
     - 1.7105
     - 2.291
     - 2.2029
     - 1.7593
   * - settle_error_pct
     - 0
     - 0
     - 1.9225e-14
     - 0

The stability bench printed the operating points, phase margins and unity
crossings below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - slow_high_supply
     - fast_low_supply
     - slow_low_rc
     - fast_high_rc
   * - supply_v
     - 1.98
     - 1.62
     - 1.62
     - 1.98
   * - out_integrator_reset_v
     - 0.45025
     - 0.45029
     - 0.45012
     - 0.4504
   * - out_integrator_integrate_v
     - 0.4534
     - 0.4543
     - 0.45327
     - 0.45441
   * - out_readout_zero_v
     - 0.45025
     - 0.45029
     - 0.45012
     - 0.4504
   * - out_readout_transfer_v
     - 0.45025
     - 0.45029
     - 0.45012
     - 0.4504
   * - out_readout_unloaded_v
     - 0.45025
     - 0.45029
     - 0.45012
     - 0.4504
   * - pm_integrator_reset_deg
     - 89.351
     - 87.405
     - 88.59
     - 88.444
   * - ugf_integrator_reset_mhz
     - 1.3807
     - 1.7492
     - 1.8981
     - 1.2867
   * - pm_integrator_integrate_deg
     - 92.056
     - 90.968
     - 91.841
     - 91.495
   * - ugf_integrator_integrate_mhz
     - 0.73458
     - 0.91288
     - 0.99153
     - 0.68441
   * - pm_integrator_deg
     - 89.351
     - 87.405
     - 88.59
     - 88.444
   * - pm_readout_zero_deg
     - 85.042
     - 76.531
     - 84.63
     - 80.377
   * - ugf_readout_zero_mhz
     - 6.3778
     - 9.0295
     - 10.242
     - 5.8421
   * - pm_readout_transfer_deg
     - 91.323
     - 82.982
     - 92.484
     - 85.423
   * - ugf_readout_transfer_mhz
     - 7.5439
     - 10.269
     - 12.059
     - 6.7968
   * - pm_readout_unloaded_deg
     - 86.914
     - 78.194
     - 87.886
     - 81.061
   * - ugf_readout_unloaded_mhz
     - 7.6069
     - 10.382
     - 12.297
     - 6.8367
   * - pm_readout_deg
     - 85.042
     - 76.531
     - 84.63
     - 80.377

The offset bench printed one figure.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - slow_high_supply
     - fast_low_supply
     - slow_low_rc
     - fast_high_rc
   * - zero_output_pct
     - 0.015804
     - 0.0445
     - 0.032037
     - 0.033144

The transfer bench, run at fast_low_supply alone, printed the following.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Figure
     - fast_low_supply
   * - transimpedance_mohm
     - 56.405
   * - inl_pct
     - 0.019766
   * - input_move_uv
     - 429.67
   * - dark_output_mv
     - 40.707
   * - full_scale_mv
     - 604.76
   * - ro_out_min_v
     - 0.42818
   * - ro_out_max_v
     - 1.1119
