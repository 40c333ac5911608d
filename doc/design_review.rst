.. ===========================================================================
.. design_review.rst  Findings against the plan and their coverage
.. ===========================================================================

Design Review
=============

1 Findings
----------

The plan was reviewed before design work by reviewers who had no part in it.
Each finding is listed below with its failing case, its severity, the fix
taken into the design and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The held output was not referred to anything, so 0 nA read 90% of
       full scale.
     - serious
     - Every held figure is out - vref at cycle 63. The hold capacitor's
       bottom plate and Cadc return to vref.
     - ``transfer``, ``offset`` and ``wakeup`` benches read
       v(out) - v(vref) through ``benches/measure.py``
       (``held_outputs``, tested in ``tests/test_measure.py``).
   * - DR-2
     - Zero input was not defined, and the dark current alone gave 2.2% of
       full scale at the fast corner.
     - serious
     - Zero input turns off photocurrent and dark current and keeps Cdet.
       The transfer sweep steps the photocurrent on top of the dark
       current.
     - ``offset`` runs with ``dark_on = 0``. ``transfer`` prints the 0 nA
       frame with dark current as ``dark_output_mv``.
   * - DR-3
     - Capacitive phases had no DC operating point, and the loop could not
       be opened on an extracted core.
     - serious
     - Each OTA's inverting input is its own port, joined in
       ``channel.spice``. Capacitive phases get a 1 Gohm DC path, and the
       OTA output is checked against its range before a margin is read.
     - ``stability`` opens each loop at ``in_sense`` or ``x_sense`` of
       ``channel_open`` in five phases (integrator reset and integrate,
       readout zero, and transfer with the hold tracking and open) and
       prints ``out_PHASE_v``. ``measure.py`` refuses
       a margin whose output lies outside 0.3 V to vdd - 0.35 V.
   * - DR-4
     - A one-cycle non-overlap left the readout OTA open loop for 1 to 2 us.
     - serious
     - The sequencer gives one zero and one sample phase, and the readout
       and sample-and-hold make their own break-before-make edges.
     - ``transfer`` prints ``ro_out_min_v`` and ``ro_out_max_v`` over the
       last frame.
   * - DR-5
     - Sign-off on two cores exceeded the 30-minute aim.
     - serious
     - The offset bench runs wake-up and one frame (71 us).
     - CI wall time is recorded in the README.
   * - DR-6
     - input_move was not defined in time.
     - minor
     - vsum averaged over cycle 49, 10 nA frame minus 0 nA frame.
     - ``transfer`` (``input_move_uv``), tested in ``tests/test_measure.py``.
   * - DR-7
     - The top switch's charge moves out by a level-dependent 0.16% of full
       scale.
     - minor
     - The top gate is sized for balanced NMOS and PMOS charge, with
       half-size dummies on out.
     - ``transfer`` (``inl_pct``). The model's pedestal parameters are not
       built yet.
   * - DR-8
     - Gain and swing were worked with nominal Cint.
     - minor
     - Swing lines use the fast corner, and the gain floor is 64 dB at ff,
       70 C and vint 1.2 V.
     - ``transfer`` at the fast corner (``input_move_uv``,
       ``ro_out_max_v``).
   * - DR-9
     - The noise budget left out the Cdet noise gain.
     - minor
     - The budget is restated at about 5 pA rms.
     - ``noise`` (``noise_integrator_integrate_uv`` holds the noise gain).
   * - DR-10
     - The half-size reset dummy assumed an even charge split.
     - minor
     - The dummy is sized from the simulated split (about 50% on in, from
       a block-level sweep of the dummy on the integrator schematic), so
       the dummy is W = 1.0 um against a 2 um switch.
     - ``offset`` (``zero_output_pct``) at every corner and 20 mismatch
       samples.

2 Second Review
---------------

A second reading of the plan gave the cases below. Each was worked on the
design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Case
     - Outcome
     - Covered by
   * - R2-1
     - The hold capacitor's bottom plate floated during hold, so Ch held
       nothing and Cadc did the holding.
     - Fixed. The bottom-plate switch opens first, then the top switch,
       then the bottom-plate switch closes again for the whole hold, so Ch
       holds against vref. The ADC must connect Cadc to out before sample
       rises and keep it until sample_valid.
     - ``transfer`` and ``wakeup`` read the held output with Cadc; the
       sequence is in ``circuits/sample_hold.spice``.
   * - R2-2
     - The power-down row left out the sequencer, whose running clock alone
       can exceed 100 nA.
     - Fixed. The sequencer's clock is gated while it is powered down
       with run low (R3-1), and the routed sequencer on the kit's cells
       shares the channel's supply in the power-down and active runs
       (R4-1, R4-2).
     - ``power_down`` (``idd_pd_na``) and ``active``
       (``idd_active_ua``).

3 Third Review of the Plan
--------------------------

The sections of the plan on the sequencer, the model, the layout and the
crossings were read again before they were built. The table gives each case
and where the design stands on it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Every cell whose clock pin toggles on 5 ns edges draws tens of
       nanoamperes at the fast corner, so an ungated sequencer clock breaks
       the power-down row.
     - serious
     - clk enters one sky130_fd_sc_hd__or2_1, held high while the
       controller is off, the reset is released and run is low at the pin
       and in both synchronizer stages. The synchronizers run on its
       output and the frame registers behind the kit's dlclkp. The flow
       keeps the or2 as the only load on clk and builds no clock tree.
     - ``tests/test_sequencer.py`` (no internal clock edge for 20 cycles
       after each drain and after a release with run low, a run pulse
       shorter than a period, three broken holds rejected);
       ``flow/check_clock.py`` in ``make flow``; ``power_down``
       (``idd_pd_na`` with the routed sequencer on the kit's cells).
   * - R3-2
     - Every stage of the model was affine with scalar parameters, so its
       endpoint nonlinearity was zero by construction, and a channel
       bowing by 0.1% of full scale would still read 0.00% in the model's
       record.
     - serious
     - Each stage of ``model/channel_model.sv`` is a table of five or more
       levels from a block sweep at the same corner (charge to vint -
       vsum, the readout, and the sample-and-hold with its level-dependent
       pedestal), interpolated piecewise linearly, plus its offset. The
       first frame after wake carries a term from the bias settling time.
       The model stops on a parameter file with fewer than five levels or
       inputs out of order.
     - ``model`` (``gain_error_pct``, ``model_transimpedance_mohm``, and
       the planted fault ``readout_csa_short_model``);
       ``tests/test_channel_model.py`` (a bowed readout table gives its
       hand-computed 0.4% endpoint nonlinearity, and swapped and missing
       levels stop the model).
   * - R3-3
     - Tian's method is an AC run about an operating point, where a
       co-simulated sequencer has seen no clock edge.
     - serious
     - Already so in the design. The ``stability``, ``loop`` and
       ``noise`` benches drive the phase pins from DC levels through the
       blocks' own inverters, and no sequencer is present in them.
     - ``benches/phases.spice`` and ``benches/loop.spice`` tie
       reset_integrator, zero and sample to the low and high rails.
   * - R3-4
     - Measured from run, wake-up takes 6 to 7 us.
     - minor
     - The wake row starts at the release of power_down, as the
       specification states. The datasheet gives the delay from run as
       well.
     - ``wakeup`` (``wake_start_us``); ``doc/datasheet.rst`` section 5.1.
   * - R3-5
     - With the routed sequencer on transistors the wakeup run becomes the
       longest.
     - minor
     - Worse than planned. With a 20 us lead-in the routed run took about
       50 minutes to over an hour a corner instead of 4 to 5, because the
       kit's cells make every time point about ten times dearer and need
       Gear integration and resolved clock ramps to keep their state, and
       the fastest settings still lost the count over three frames
       (``doc/failures.rst``). The wakeup bench co-simulates the
       sequencer, and the routed netlist runs in the two short benches of
       R4-2 instead.
     - ``power_down`` and ``active`` (R4-2).
   * - R3-6
     - The 0 nA transfer point was the first frame after wake, up to 1% off
       steady state, which tilts the endpoint line.
     - minor
     - One discarded settling frame before the 0 nA frame. ``transfer()``
       needs seven frames and uses the last six.
     - ``transfer``; ``tests/test_measure.py``
       (``test_transfer_skips_settling_frame``,
       ``test_transfer_without_settling_frame_fails``).
   * - R3-7
     - With Cadc on out, the top switch's level-dependent charge passes to
       the held value in full, so the hold instant is the top switch's
       opening.
     - minor
     - No circuit change. The hold instant is the opening of the top
       switch, and its level-dependent charge is part of every held value
       that the transfer run reads.
     - ``transfer`` (``inl_pct``, ``transimpedance_mohm``).
   * - R3-8
     - The flow bench reads its own slack and violations.
     - minor
     - Not taken. The logic is judged by the locked command-bench rows of
       the flow. ``flow/run.sh`` times the routed design with OpenSTA at
       each corner, one corner loaded at a time, with the 5% derate, and
       ``flow/report.py`` refuses a missing or garbled report.
     - ``flow`` (``route_violations`` and the four slacks);
       ``tests/test_flow.py``.

4 Review of the First Landing
-----------------------------

The first landing was read as a designer would, with the netlists and the
waveforms of the transfer and wakeup runs at each corner. The cases found
there and their coverage are listed below. R3-3, R3-6 and R3-7 of the same
reading are in the table of section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - run entered the next-state logic directly and rst_n was released
       asynchronously. With run from another clock domain a register could
       go metastable and a frame could start short.
     - serious
     - Two-flop synchronizer on run, and a reset synchronizer asserted
       asynchronously by rst_n and released through two flops, from which
       every other register resets. power_down now falls on the third clock
       edge after run, and the channel benches were retimed for it.
     - ``tests/sequencer_sync_tb.sv`` through ``tests/test_sequencer.py``
       (run raised at seven offsets within a period, reset asserted and
       released mid-frame, and two broken copies that the bench must
       reject). ``transfer``, ``offset`` and ``wakeup`` rows at every
       corner.
   * - L-2
     - The noise estimate counted the transfer-phase noise on ro_out over
       its whole band, though the hold term already holds it, and left out
       the integrator OTA noise sampled on Cdet when reset opens.
     - minor
     - Each sampled noise is counted once, at the instant its node is left
       floating, as the charge frozen there reaches the held output (reset
       release, end of integration, top switch opening). Cint and the noise
       gains are measured by AC runs at the corner being run, and the
       reference's own noise is left out. The method is stated in
       ``benches/noise.spice`` and the breakdown is in the README.
     - ``noise`` at every corner (stretch row); ``tests/test_measure.py``
       (``test_noise_*``).
   * - L-3
     - ro_out dips under the 0.45 V planned for switched nodes for tens of
       ns at the zero edges.
     - minor
     - No circuit change. At the fast corner, the off switches on x and p
       lose 0.014 aC each while ro_out is under 0.45 V, and the switch on
       out 1.8 aC (almost all junction leakage that flows with or without
       the dip), so the held output moves by 0.67 uV at most, 0.00013% of
       full scale against a bound of 0.01%. ro_out fell to 0.4355 V in that
       run, and no dip under 0.45 V appeared at the sample edges.
     - ``make edge-charge`` (``edge/edge_charge.spice``, wake and one
       frame at 10 nA, fast corner, schematic); ``tests/test_measure.py``
       (``test_edge_charge_*``).

5 Review of the Second and Third Landings
-----------------------------------------

The drawn integrator, the model, the routed sequencer and the datasheet were
read as a designer would, from the layout script and its extraction, the
sequencer source and flow settings, the routed-run records and the transfer
and wakeup waveforms. The cases found and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-4
     - The routed sequencer had never kept its count through a whole frame
       on transistors, and a hold fault and a simulator fault looked alike
       in the records.
     - serious
     - Without bypass the count was still lost. The failing edge was
       compared with the timing path first: the counter's registers fell
       0.74 ns into a clock ramp, 998 ns after their last clock edge and
       before the gated clock rose, so neither a setup nor a hold path was
       involved. The fault was the bench, whose 100 ns steps let the
       capacitance-free stack nodes of the kit's cells drift until one
       Newton step flipped a latch. Both routed benches now take 10 ns
       steps at most (``doc/failures.rst``). No RTL or flow change.
     - ``active`` at tt refuses a run whose frames are not 64 cycles apart
       or whose seven phase edges of the frame are off their cycles, and
       prints ``frame_cycles``; ``tests/test_measure.py``
       (``test_active_*``, a lost count on each phase line).
   * - L-5
     - The documents called the channel figures extracted while signoff
       printed them as met on the schematic.
     - minor
     - The README and datasheet give each figure with signoff's own status
       word, met or met on the schematic, and name the netlist it came
       from. With the sample-and-hold and the bias drawn, every channel
       row is judged on the extracted netlists of all four blocks and
       printed as met.
     - README section 1 and the datasheet's tables.
   * - L-6
     - The drawn integrator ran a track for every net along each row, so
       vint coupled 11.8 fF to the OTA's mirror node and 12.5 fF to pdb.
     - minor
     - The OTA is drawn once as a cell with its high-impedance nodes
       routed locally, and the integrator and readout place it. In the
       integrator vint now couples 0.23 fF to mirror and nothing to pdb,
       and in to vint is 4.72 fF (extracted, CI run of commit 2043061).
       In the readout the wiring across each
       ratio capacitor is 3.79 to 4.01 fF, the two sides match within
       0.22 fF, and the only phase line that reaches x or p, phi_z1, gives
       0.063 fF to each. The OTA's mirror, fold and cascode-gate nodes
       carry 12 to 20 fF each.
     - ``integrator`` and ``readout`` configurations (DRC, LVS,
       extraction); the README gives the extracted wiring on in, vint, x,
       p and the OTA's nodes against the layout budget.
   * - L-7
     - Frame-to-frame lag: a 0 nA frame after a 10 nA frame read 0.29 mV
       lower than after a 0 nA frame at the slow corner, because the
       readout returns to track two cycles before the integrator's reset
       opens.
     - minor
     - The lag bench showed the path (a run at slow on the extracted
       channel with zero at cycle 62 and the readout's inner nodes saved,
       not kept). After a 10 nA frame the readout's c node (with Ccomp)
       returns from about 0.89 V to vref through
       250 kohm, with a time constant of about 0.63 us at slow, and was
       still 24 mV high when reset opened. Its current lifted vref by
       45 uV through the 1 kohm source and pulled x by 0.7 mV, which Csa
       carried to vint and in, so in stood about 69 uV above its settled
       level. zero now rises at cycle 61 instead of 62, so the return has
       three cycles before reset opens, and every other edge stays
       (sample_valid keeps cycle 62). Moving sample's fall to cycle 59
       as well was tried and rejected, because eight cycles of tracking
       left 65 uV of the previous frame on the hold (doc/failures.rst).
       ``make lag`` gave -0.0326, -0.0479 and -0.0175% of full scale at
       tt, slow and fast with zero at cycle 62 (the sequencer of commit
       d461358 on the netlists of commit 7a2168f), and -0.0038, -0.0041 and
       -0.0012% with zero at cycle 61 (commit 7a2168f), all from the
       extracted channel.
     - ``make lag`` (``lag/lag.toml``, ``benches/lag.spice``), outside CI;
       the sequencer bench and the active run check zero's rise at cycle
       61; ``tests/test_measure.py`` (``test_lag_*``).

6 Fourth Review of the Plan (R4)
--------------------------------

Sections 4, 5, 6.1 and 6.3 of the plan, as changed for the drawn channel and
the routed sequencer's supply runs, were read against the specification by
one reviewer with no part in them. The cases and their coverage are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The power-down window ran past run's rising edge, from which the
       synchronizers and the clock gate are clocked again, so a true
       41 nA could read 85 to 135 nA.
     - serious
     - The power-down current has its own run in which run never rises,
       and ``power_down()`` refuses a run in which run rises at all or
       power_down falls.
     - ``power_down`` at fast; ``tests/test_measure.py``
       (``test_power_down_refuses_a_run_in_which_run_rises``, a synthetic
       current step after run's edge, and three more refusals).
   * - R4-2
     - One 121 us routed run costs 20 minutes a corner and would take CI
       past 30 minutes.
     - serious
     - Two short runs, ``power_down`` (30 us, fast) and ``active`` (74 us,
       tt). In the CI run of commit 2043061, with every core busy, they
       took 149 s and 906 s, and their ``minutes`` are 15 and 45. The
       transfer, offset, wakeup and model runs take steps of up to 50 ns,
       which halved the transfer run with the same figures, and the
       configurations run side by side in ``make test``.
     - CI wall time in the README (1527 s in that run).
   * - R4-3
     - Once a block is drawn, a fault that patches only its schematic
       leaves the extracted netlist unchanged or breaks LVS.
     - serious
     - A circuit fault in a drawn block patches its schematic and its
       layout script alike, and its [[fault]] entry rebuilds the layout.
       Both ``readout_csa_short`` entries and ``bias_startup_open`` take
       that form.
     - ``readout_csa_short`` and ``readout_csa_short_model`` in
       ``signoff/frontend.toml``; ``bias_startup_open`` in
       ``signoff/frontend.toml`` and ``signoff/bias.toml``.

7 Review of the Fourth Landing
------------------------------

The OTA cell, the redrawn integrator, the drawn readout and the supply runs
were read with their extraction and waveforms. The cases found and their
coverage are listed below. Both are closed with no circuit change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-8
     - ro_out dips to 0.420 V at the fast corner, under the 0.4355 V at
       which the off-switch charge of L-3 was measured, and neither
       ``make edge-charge`` nor ``make crossings`` was run again on the
       drawn channel.
     - minor
     - No circuit change. On the drawn channel at the fast corner ro_out
       falls to 0.421 V for about 30 ns when zero falls, and stays between
       0.436 and 0.45 V for 1.5 us after zero rises, 1,580 ns in all. In
       that time the off switches on x and p lose 0.014 and 0.015 aC and
       the switch on out 1.85 aC (almost all junction current that flows
       with or without the dip), so the held output moves by 0.70 uV at
       most, 0.00014% of full scale against a bound of 0.01%. Extracted
       devices are renumbered, so the deck reads each switch from a replica
       of its extracted size whose terminals follow the channel's nodes
       through sensing sources. On the schematic the replicas gave the
       device probes' currents to within 1e-17 A. Every crossing case was
       run again with all four blocks extracted and every judged row is
       met. ro_out falls to 0.426 V there, at fast_low_supply.
     - ``make edge-charge`` (``edge/edge_charge.spice``, wake and one
       frame at 10 nA, fast corner, every block extracted) and
       ``make crossings CROSSING_JOBS=2`` (13 cases,
       ``doc/crossings_figures.rst``), both on the working tree on top of
       9a565b0; ``tests/test_measure.py`` (``test_edge_charge_*``).
   * - L-9
     - The zero-input output at tt moved from -0.281% to -0.038% of full
       scale when the integrator was redrawn and the readout drawn in one
       step, and the cause was not isolated.
     - minor
     - No circuit change. Both figures are the mean less 3 sigma of 20
       samples, which follows the nominal figure. The integrator's redraw
       moved it. Its first layout carried 45 to 91 fF of wiring on each
       reset line, and its script of commit 72595fc, rebuilt and run with
       the readout's schematic, gives -0.244% nominal at tt. The redrawn
       integrator carries 4 to 19 fF there. Nominal at tt, the integrator
       alone drawn gives +0.0097%, the readout alone drawn +0.0112% and
       both -0.0142%, so each drawn block now adds about -0.024%
       (-0.12 mV). The integrator's part is charge at reset release and
       shows in vint - vsum before zero falls (0.055 mV drawn, 0.179 mV
       from the schematic). The readout's part arises at the zero edge and
       shows in (ro_out - vref) - (vint - vsum) before sample falls
       (-0.116 mV drawn, +0.003 mV from the schematic). With the
       wiring capacitance of the reset lines taken out of the integrator's
       extracted netlist, or that of the zero input, its delay taps and
       the phase lines out of the readout's, each stage comes within 2 uV
       of its schematic figure.
     - ``make zero-cause`` (``zero/integrator_drawn.toml``,
       ``zero/readout_drawn.toml`` and ``zero/drawn.toml``, with the
       stage split of ``zero/zero.spice``, tt, no mismatch sample, working
       tree on top of 9a565b0). The runs of the older layout and of the
       netlists without wiring were made once by hand and are not kept.

8 Fifth Review of the Plan (R5)
-------------------------------

The plan of a 16-channel array that shares one bias was read against the
specification. The array is now built as a schematic of the drawn channel
blocks with estimated shared lines (signoff/array.toml). The drawn array
and the low-offset integrator OTA are not built yet and stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The in nodes sit at vref plus the integrator OTA's offset, about
       3 mV standard deviation, so the range over 15 channels is about
       twice the 5 mV budgeted for leakage between columns.
     - serious
     - First part built: the offset bench prints in_offset_mv, in - vref
       over cycle 25 of its zero-input frame, and the README and the
       datasheet give its mean and standard deviation over the 20 samples
       at each corner beside the 5 mV budget. The array bench prints the
       spread of in - vref over its 16 channels. The row of 2.5 mV at
       3 sigma and the integrator OTA of larger input-pair and mirror
       area are not built yet (signoff/pending, in_offset).
     - ``offset`` bench in ``signoff/frontend.toml``
       (``test_in_offset_against_vref_at_cycle_25``); figures in the
       datasheet, section 12.
   * - R5-2
     - A schematic array of separately extracted blocks holds no
       capacitance between columns, so its crosstalk cannot see a
       neighbour.
     - serious
     - The schematic array's crosstalk_pct counts the coupling through the
       shared nodes only (vref, bias lines, rails and phase lines), and
       the README and the datasheet say so. The drawn array with its
       column-edge shields and the three-column extracted slice are not
       built yet (signoff/pending, array_layout).
     - crosstalk_pct in ``signoff/array.toml``; README section 2 and
       datasheet section 12.
   * - R5-3
     - 15 more sink pairs on nbias would slow the bias's wake several
       times, and no bench would show it.
     - serious
     - The reference keeps its channel load: its two outputs feed two
       OTA-like PMOS diodes in circuits/bias_sinks.spice, which mirror
       8 uA into the sink row's own diode, clamped to vss in power-down,
       whose gate line carries the 32 sinks of 2 uA. The array's start-up
       bench loads the bias and the row with all 32 OTAs and their
       0.2 pF lines, and the wake figures are read on the array.
     - settle_error_pct (``array_startup``), wake_start_us and
       wake_error_pct (``array_transfer``) in ``signoff/array.toml``, and
       the planted fault ``sink_row_clamp_on_wrong_phase``.
   * - R5-4
     - Array runs beside the channel's would take CI past 30 minutes.
     - serious
     - Each array transfer run takes about 10,000 time steps of about
       0.1 s, 20 to 21 minutes of one thread under CI load. signoff 1.6c
       refuses samples = 1 ("needs samples, 2 or more"), and two draws at
       each of the three corners took CI to 1737 s of the 1800 allowed on a
       clean clone of commit daf4342. So the transfer rows draw mismatch at
       tt in two runs and run slow and fast once without it, under rows of
       their own (``*_corners_*``), and that item stands in signoff/pending
       with a reason that starts with tool:. The start-up and power-down
       rows run without mismatch, as the channel's own do. The array runs
       at reltol = 1e-3 (against 1e-4 it moved every held output by at
       most 0.006% of full scale, by the same in each frame to within
       0.003%) and with KLU.
       Steps of up to 50 ns are kept, because at 100 ns two frames at
       equal inputs read 0.0128% apart, against the 0.005% that
       crosstalk_pct needs. The power-down row, which needs the routed
       sequencer, sits in signoff/array_power_down.toml, so that the
       transfer runs start with the drawn blocks while the flow runs. With
       six transfer runs and the array waiting for the flow, CI took
       1758 s (clean clone of commit d77af63), and without the wait 1406 s
       (commit fae249a).
     - CI wall time in the README (1473 s in the CI run of commit
       e2eaea5, of which the array's sign-off took 1303 s);
       ``make array-equal`` for the time step; signoff/pending,
       array_mismatch_corners.

9 Review of the Datasheet
-------------------------

The zero-input row of the datasheet and the README was read against its
bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D-1
     - Section 3 gave every bench dark current, so the zero-input row read
       as 0 nA with it: 40.12 mV at fast (e2eaea5, extracted).
     - minor
     - Row names its conditions; section 3, the exceptions and that figure.
     - Datasheet; README section 1.
