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
     - Not built yet, and listed in ``signoff/pending``. The sequencer's
       clock is to be gated while power_down is high and run is low, and
       the routed sequencer's leakage and clock current added to
       ``idd_pd_na``, once the flow exists.
     - ``signoff/pending`` row ``sequencer_power_down_current``.
