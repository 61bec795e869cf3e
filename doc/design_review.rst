===============================================
Entropy array design review: findings and runs
===============================================

1. Design review
================

The plan of the macro was reviewed before any design work by reviewers who had
no part in it and worked from the requirements and the plan alone. They worked
concrete cases by hand and ran no simulation. A second reading of the plan and
the specification added five cases (S1 to S5). Every case is listed below with
its fix and the run that covers it. A figure names the command and the corner
that made it. Where the run has not been made, the entry says so.

2. Findings of the first review
===============================

The findings of the first review are listed in the table below, most severe
first.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - R1
     - high
     - A harvest right after another returns the previous bits, because the
       gated cells keep their states as charge for milliseconds.
     - Replaced by the erase of S1. Discharge clamps on VDDA and both bias
       lines, hold clamps on every VDDC.
     - Rewake bench (benches/rewake.sp). RESULT_R1
   * - R2
     - high
     - The diode replicas would draw about 0.3 mA from VDDA in full mode,
       adding about 130 pJ.
     - A series switch opens each replica in full mode, the feeds turn off,
       and rail switches take the lines to VDDA and VSS.
     - Stack bias bench (benches/stack_bias.sp), full-mode current. RESULT_R2
   * - R3
     - high
     - A weak replica fed at a sixteenth of a row's current cannot settle the
       bias lines within the wake.
     - Replicas four row stacks wide at four times a row's current, and a
       preset of both lines to VDDA during the start phase.
     - Stack bias bench settling time, and the harvest's stack_settle_ns.
       RESULT_R3
   * - R4
     - high
     - The decoder would select a row while WL_EN is low.
     - The NOR of the predecoded lines takes WL_EN inverted on VDDA.
     - Decoder bench (benches/decoder.sp) and the harvest's wl_wake_max_mv.
       RESULT_R4
   * - R5
     - high
     - With minimum devices the entropy ratio is about 1.05.
     - Longer pair devices under the read-ratio budget. Three recorded
       attempts.
     - Entropy bench; attempts in doc/entropy_attempts.rst. RESULT_R5
   * - R6
     - medium
     - Decoder skew can pulse the next wordline and corrupt the reference.
     - All 256 states are recorded once at the end of release, and ADDR moves
       half a cycle after WL_EN falls.
     - The harvest records and compares the reference (benches/harvest.sp).
       The test case with a forced 150 ps pulse on the next wordline is not
       built yet and is listed in signoff/pending.
   * - R7
     - medium
     - VDDA droops 160 to 270 mV per row read.
     - 40 um thick-oxide header and 5 pF decap; the budget is set at each
       wordline rise.
     - Harvest prints vdda_at_wl_min_v and vdda_dip_mv. RESULT_R7
   * - R8
     - medium
     - VSSC bounce over 50 mV with an 8 um level-down stack.
     - A 16/0.13 level-down stack.
     - Harvest prints vssc_bounce_mv (fast_hot). RESULT_R8
   * - R9
     - medium
     - One slow_cold harvest takes 12 to 20 minutes and faults on harvest rows
       would push CI far past its aim.
     - Only probed nodes are saved, the clock stays inside the co-simulation,
       and no fault aims at a harvest row.
     - Run times in the README's results. RESULT_R9
   * - R10
     - medium
     - The first planted stack_bias fault could not fail the rows it aimed at.
     - The fault swaps STACK_FULL's polarity and aims at the model's parameter
       bench.
     - Not built yet: the model and its faults are listed in signoff/pending.

3. Cases of the second reading
==============================

The cases of the second reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - status
     - failing case
     - fix
     - test or run, and what it gave
   * - S1
     - fixed
     - Discharge clamps cannot erase the cells. A node at VDDA discharges only
       through a pull-up in subthreshold, so the next harvest repeats the old
       bits.
     - Erase before gating off: stacks off (preset), every VDDC clamped by
       HOLD, both bitlines of every column clamped to VSS with precharge off,
       and all wordlines raised (ERASE). The sequencer runs it after every
       harvest and after reset.
     - Rewake bench. RESULT_S1
   * - S2
     - fixed
     - Cells decide during the VDDA ramp, before the weak bias settles, and
       the check looked only at the last cell of a row.
     - HOLD clamps every VDDC to VSS through the start and the first 15 wake
       cycles, so no cell is powered until the bias has settled.
     - Harvest prints first_separation_ns (earliest cell of all 256, after
       HOLD falls), decision_after_settle_ns and last_decision_margin_ns
       (latest cell before STACK_FULL). RESULT_S2
   * - S3
     - fixed
     - The plain cell was judged at full rails, where no plain cell decides,
       which inflates the ratio.
     - The entropy bench finds the supply at which the plain cells decide in
       a power-up transient through the real header and judges them there.
       The full-rail ratio is printed as an extra figure.
     - Entropy bench, plain_decision_v and ratio_full_rail. RESULT_S3
   * - S4
     - fixed
     - The plain cell at minimum L against a longer noise-sensitive pair
       credits the length to the technique.
     - plain_half has the same lengths as ns_half, with widths scaled for the
       area share of the stacks.
     - Entropy bench prints ratio_stacks_full, which must be near 1. RESULT_S4
   * - S5
     - fixed
     - A reset during a harvest skips the discharge, so the next harvest sees
       the old bits.
     - Reset leaves the sequencer in a reset-erase: VDDA on, HOLD, PRESET and
       ERASE high, then the discharge, with BUSY high and no request accepted.
     - tests/test_sequencer.py resets in the middle of a read and requests at
       once. The sequencer's self-checking bench around the model, which must
       reset in each phase, is not built yet and is listed in
       signoff/pending.
