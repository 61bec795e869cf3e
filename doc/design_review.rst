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
     - Rewake bench (benches/rewake.sp). See S1.
   * - R2
     - high
     - The diode replicas would draw about 0.3 mA from VDDA in full mode,
       adding about 130 pJ.
     - A series switch opens each replica in full mode, the feeds turn off,
       and rail switches take the lines to VDDA and VSS.
     - Stack bias bench (benches/stack_bias.sp), full-mode current. At tt with seed 1 (``python3 benches/run_deck.py benches/stack_bias.sp --corner tt --seed 1``) it drew 0.023 uA in full mode and 7.25 uA in the weak mode, and the harvest at tt drew 43.6 pJ.
   * - R3
     - high
     - A weak replica fed at a sixteenth of a row's current cannot settle the
       bias lines within the wake.
     - Replicas four row stacks wide at four times a row's current, and a
       preset of both lines to VDDA during the start phase.
     - Stack bias bench settling time, and the harvest's stack_settle_ns.
       The harvest (``signoff run signoff/entropy_array.toml``, tt sample 1) settled the lines within 5 mV of their value at HOLD release 23 ns after VDDA reached 95%. The stack bias bench at tt with seed 1 gave 189 ns against the value 5 ns before STACK_FULL, because the deciding cells disturb the lines afterwards.
   * - R4
     - high
     - The decoder would select a row while WL_EN is low.
     - The NOR of the predecoded lines takes WL_EN inverted on VDDA.
     - Decoder bench (benches/decoder.sp) and the harvest's wl_wake_max_mv.
       Open. The decoder bench at tt gave 61 mV on the wordlines during the VDDA ramp, and the harvest (``signoff run signoff/entropy_array.toml``, sample 1) gave 247 mV at tt and 319 mV at slow_cold, against 50 mV. Every VDDC is clamped by HOLD during the ramp, so no cell is powered. Once VDDA has settled the wordlines stay under 0.2 mV. Listed in signoff/pending.
   * - R5
     - high
     - With minimum devices the entropy ratio is about 1.05.
     - Longer pair devices under the read-ratio budget. Three recorded
       attempts.
     - Entropy bench; attempts in doc/entropy_attempts.rst. Open after three attempts. The ratio stays between 1.00 and 1.08 at every corner. Listed in signoff/pending.
   * - R6
     - medium
     - Decoder skew can pulse the next wordline and corrupt the reference.
     - All 256 states are recorded once at the end of release, and ADDR moves
       half a cycle after WL_EN falls.
     - The harvest records and compares the reference (benches/harvest.sp).
       A record-level case in tests/test_harvest_post.py, where a cell of the
       next row changes before its read, gives one read flip and one word
       error. The transistor run with a forced 150 ps pulse on the next
       wordline has not been run and is listed in signoff/pending.
   * - R7
     - medium
     - VDDA droops 160 to 270 mV per row read.
     - 40 um thick-oxide header and 5 pF decap; the budget is set at each
       wordline rise.
     - Harvest prints vdda_at_wl_min_v and vdda_dip_mv. At tt sample 1 (``signoff run signoff/entropy_array.toml``) VDDA was at least 1.192 V at every wordline rise and dipped by at most 102 mV.
   * - R8
     - medium
     - VSSC bounce over 50 mV with an 8 um level-down stack.
     - A 16/0.13 level-down stack.
     - Harvest prints vssc_bounce_mv (fast_hot). At fast_hot (``signoff run signoff/entropy_array.toml``, samples 1 and 2) the worst VSSC bounce was 44.7 mV.
   * - R9
     - medium
     - One slow_cold harvest takes 12 to 20 minutes and faults on harvest rows
       would push CI far past its aim.
     - Only probed nodes are saved, the clock stays inside the co-simulation,
       and no fault aims at a harvest row.
     - Run times in the README's results. A harvest took 17 to 20 minutes in ``signoff run -j 8 signoff/entropy_array.toml`` with six harvests sharing 8 cores, recorded in the README's results. A harvest alone on one thread was not timed.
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
     - Rewake bench. At tt with seed 1 (``python3 benches/run_deck.py benches/rewake.sp --corner tt --seed 1``) every cell was within 1 mV 0.8 ns after ERASE rose, and no cell repeated the state it was forced to before the erase, against 256 of 256 in benches/rewake_noerase.sp (run with the earlier discharge order). The worst imbalance at the next wake was 25 mV against the 1 mV budget, which stays open in signoff/pending.
   * - S2
     - fixed
     - Cells decide during the VDDA ramp, before the weak bias settles, and
       the check looked only at the last cell of a row.
     - HOLD clamps every VDDC to VSS through the start and the first 15 wake
       cycles, so no cell is powered until the bias has settled.
     - Harvest prints first_separation_ns (earliest cell of all 256, after
       HOLD falls), decision_after_settle_ns and last_decision_margin_ns
       (latest cell before STACK_FULL). At tt sample 1 (``signoff run signoff/entropy_array.toml``) the first cell separated 12.7 ns after HOLD fell and 152 ns after the lines settled, and the last decided 593 ns before STACK_FULL.
   * - S3
     - fixed
     - The plain cell was judged at full rails, where no plain cell decides,
       which inflates the ratio.
     - The entropy bench finds the supply at which the plain cells decide in
       a power-up transient through the real header and judges them there.
       The full-rail ratio is printed as an extra figure.
     - Entropy bench, plain_decision_v and ratio_full_rail. At tt with seed 1 the plain cells decide at 0.773 V. The ratio there is 1.066 and 1.128 against full rails (``python3 benches/entropy.py --corner tt --seed 1``).
   * - S4
     - fixed
     - The plain cell at minimum L against a longer noise-sensitive pair
       credits the length to the technique.
     - plain_half has the same lengths as ns_half, with widths scaled for the
       area share of the stacks.
     - Entropy bench prints ratio_stacks_full, which must be near 1. The same run gave 0.986.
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
