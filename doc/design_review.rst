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
     - Entropy bench; attempts in Entropy Estimate of the Cell Arrays. Open after three attempts. The ratio stays between 1.00 and 1.08 at every corner. Listed in signoff/pending.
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
     - Rewake bench. At tt with seed 1 (``python3 benches/run_deck.py benches/rewake.sp --corner tt --seed 1``) every cell was within 1 mV 0.8 ns after ERASE rose, and no cell repeated the state it was forced to before the erase, against 256 of 256 in benches/rewake_noerase.sp (run with the earlier discharge order). The worst imbalance at the next wake was 25 mV against the 1 mV budget. That budget mixed mismatch with remanence, and D3 in section 4 replaces it with the remanence alone.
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

4. Review of the first landing
==============================

The netlists, benches, pending list and one whole sign-off run of the first
landing were read as at a design review. The findings are listed in the table
below with their fixes and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - D1
     - high
     - Q[15:0] left the gated VDDA domain with no isolation. A Q that was high
       when SLEEP rose floated about a threshold above the collapsing VDDA,
       so an always-on receiver could draw crowbar current.
     - An always-on nMOS clamp on each Q, gated by SLEEP (circuits/q_clamp.spice).
       The sequencer still masks Q.
     - The standby bench now holds every Q high when SLEEP rises and keeps a
       kit buffer on VDD behind each Q. At fast_hot (``python3
       benches/run_deck.py benches/standby.sp --corner fast_hot``) the clamp
       pulled the highest Q under 10 % of VDD 0.15 ns after SLEEP rose, the
       gated macro drew 13.3 nA and the 16 receivers 94.4 nA. Without the clamp,
       on a copy, Q stayed at 187 mV at slow_cold. The CI run gave the same
       13.3 nA on the extracted array.
   * - D2
     - medium
     - Wordlines reached 247 mV at tt and 319 mV at slow_cold during the VDDA
       ramp, against 50 mV.
     - Per wordline, two 0.6 um nMOS in series to VSS, gated by HOLD and by
       ERASE inverted on VDD (circuits/wl_clamp.spice). HOLD covers the ramp
       and is low during every read, and the clamp is off while ERASE is high.
     - The decoder bench with a 30 ns ramp gave 1.8 mV at tt, 2.6 mV at
       slow_cold and 1.3 mV at fast_hot (``python3 benches/run_deck.py
       benches/decoder.sp --corner CORNER``), against 61 mV without the clamp.
       The harvest prints wl_wake_max_mv, which is now the row wl_wake of the
       project's own configuration. The CI run gave at most 15.9 mV
       (fast_hot, sample 2) on the extracted array.
   * - D3
     - medium
     - The rewake budget of 1 mV mixed mismatch with remanence.
     - The rewake bench forces every cell to the complement of its natural
       state and, in a second run, to its natural state, and compares the two
       next wakes cell by cell.
     - ``make rewake CORNER=tt SEED=1`` and ``CORNER=slow_cold``: the worst
       per-cell difference of the two wakes at HOLD fall was 0.040 mV at tt
       and 0.0022 mV at slow_cold, with no forced repeats and no cell whose
       second wake depends on the forced state. The deck without the erase
       (benches/rewake_noerase.sp, tt, seed 1) gave 493 mV and 256 forced
       repeats. After an erase every cell starts its next wake with up to
       38 mV (tt) and 56 mV (slow_cold) of imbalance that does not depend on
       the previous state, against 0.3 mV from a cold power-up, so 41 and 55
       cells wake differently from a cold power-up in both forced runs alike.
       The sequencer erases before every harvest, so a harvest always starts
       from the erased state.
   * - D4
     - medium
     - wl_to_data measures the clock, because SAE fires half a cycle after the
       wordline, so it cannot show the read path's margin.
     - The read column bench is swept in select-to-SAE delay at each corner
       (``make access``). A delay passes when both mismatch samples read a one
       and a zero without error and the bitline split at SAE is at least
       100 mV, the sense amplifier's budget input. The harvest prints the
       smallest bitline split at SAE (bitline_split_min_mv).
     - Shortest passing wordline-to-SAE delay, schematic column with estimated
       loads, seeds 1 and 2: 84 ps at tt, 146 ps at slow_cold and 52 ps at
       fast_hot, with wordline to Q of 0.28 ns, 0.47 ns and 0.20 ns.
   * - D5
     - medium
     - Attempts 2 and 3 at the entropy ratio ran on copies under build/, so
       they could not be rerun from the repository.
     - The longer halves of attempt 2 are sources in circuits/attempts/, and
       scripts/entropy_attempts.py writes the feed variants of attempt 3 from
       circuits/stack_bias.spice.
     - ``make entropy-attempts`` reran all three and printed their tables.
       The ratio lay between 1.004 and 1.088 against 2.

The record-level case of the forced wordline pulse stays in
tests/test_harvest_post.py. The read column bench was also run once at
fast_hot with a 150 ps pulse on the select of the row after the one just read,
as WL_EN falls (``make access``). That wordline peaked at 1.35 V and the cell
on it flipped (pulse_flips = 1), which is the disturbance the ordering of ADDR
half a cycle after WL_EN prevents.

5. Review of the changed plan
=============================

The changes of the plan for the drawn array, the model and the CI time were
reviewed once more. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - C1
     - high
     - A harvest post script that simulates block decks through
       $SIGNOFF_HEADER finds no file.
     - The post takes the models, seed and temperature from the top of the
       run's own deck, up to its ``.include cells.spice``, and the cells from
       $SIGNOFF_NETLIST (model/params.py). It fails with a message naming the
       missing deck.
     - ``signoff sim signoff/entropy_array.toml harvest --corner tt`` printed
       harvest.model_error_pct of 0.037 % and 0.034 % for samples 1 and 2.
       tests/test_harvest_post.py feeds the post a folder without run.sp, one
       whose deck has no cells line and one with no model library, and each
       fails with its message.
   * - C2
     - high
     - The extracted array is flat, so the hierarchical probe
       xdut.xarray.xr0c0.q does not exist.
     - The harvest generator writes the flat names (xdut.xarray.xr0c0_q),
       and ``make harvest`` swaps the extraction in for the schematic array
       as sign-off does.
     - A harvest on the extracted array at slow_cold, seed 1, resolved all
       512 cell probes and read 0 bit errors (``python3 benches/run_deck.py
       benches/harvest.sp --corner slow_cold --seed 1 --cell
       array_core=build/extracted/array_core.spice``).
   * - C3
     - high
     - With ties along every row, one dropped tie never leaves an N+ area
       more than 20 um from a tie.
     - The planted layout fault is a slip in the tie procedure: the inner
       loop steps by the array width instead of the tie pitch. The real ties
       are not thinned.
     - On a patched copy the own LU.b script found 212 N+ areas up to 57.1 um
       from a tie, and the kit's DRC 194 LU.b errors. Both are
       [[fault]] entries of signoff/array_core.toml.
   * - C4
     - medium
     - A harvest on the extracted array could come near the 40-minute limit
       of its bench.
     - The configurations run side by side. The wake is 45 cycles, set from
       the latest cell decision at slow_cold on the schematic (297 ns after
       SLEEP fell) plus more than 100 ns.
     - The extracted slow_cold harvest above took 25 minutes with five other
       simulations on the machine, with its last decision 136 ns before
       STACK_FULL. In the CI run (``.ci/run`` on a clean clone, 8 cores) each
       harvest took 26 to 28.5 minutes, the last decision came 156 ns to
       269 ns before STACK_FULL, and the whole run took 36.2 minutes and 200
       core-minutes. The README records these times.
   * - C5
     - medium
     - A dummy ring that shares nets with the real array fails LVS.
     - Every dummy device has drain, gate and source on one net, VSS for
       nMOS and VDDA for pMOS, so LVS drops it.
     - LVS of array_core matched (``signoff run signoff/array_core.toml``).

6. Review of the drawn array and the model
==========================================

The landing of the drawn array, the model, the logic and the datasheet was read
as at a design review, with one whole CI run, about 40 one-row power-ups cut from
the extraction, the model run with scaled parameters and mutations of the
sequencer. The findings are listed in the table below with their fixes and the
runs that cover them. E4, E5, E7 and E8 (but for the cell balance script) stay
open for the work on the model and the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - E1
     - high
     - The two cross-coupling straps of the first drawn cell sat at different
       heights, which acted as a 19 mV offset toward q = 0 against 17 mV rms
       of mismatch. The CI harvests powered up 15.2 to 37.5 % ones.
     - A point-symmetric bit cell of 2.20 um by 4.40 um: a rotation by 180
       degrees about its centre maps every shape of one half onto the other,
       with VSSC and a wordline line on both long edges and VDDC on Metal3
       through the middle, strapped at the row's end.
     - Balance bench (benches/balance.py), nominal devices: largest cell
       offset 0.26 mV at tt, 0.33 mV at slow_cold and 0.19 mV at fast_hot against 1 mV, at edge cells (CI run of commit 2c14fc8, as for every figure of this section unless named). Harvest ones fraction between 0.480 and 0.523 at every corner and sample, against 15.2 % to 37.5 % with the first drawn cell.
   * - E2
     - high
     - While HOLD clamped VDDC, q and qb floated and the VDDA ramp lifted them
       through the pull-up drain junctions in a well on VDDA, so cells
       separated before HOLD fell.
     - The n-well of each row is tied to VDDC, so HOLD clamps the well with
       the rails and no well moves under q and qb during the ramp. No hold
       path was added and the sequence keeps its order.
     - Harvest: largest \|q - qb\| at HOLD release 20.9 to 29.3 mV (mismatch,
       through the access devices' leakage from the precharged bitlines), and
       decide_after_settle 153 ns to 211 ns against at least 100 ns. With
       nominal devices the balance bench's first power-up showed at most
       0.23 mV at HOLD release, from the woken array's operating point.
   * - E3
     - high
     - Odd columns were mirrored and the dummies were no copies of the bit
       cell, so neighbours' states moved a cell's threshold by 1.4 mV and edge
       cells saw other surroundings.
     - Every cell is placed by translation. The ring is drawn from the bit
       cell: the edge columns share the real rails in a tied stored state, the
       edge rows sit on rails of their own tied to VSS, and array_core's
       schematic holds them as instances. A Metal1 and a poly shield on VDDC
       run between the columns.
     - Balance bench neighbour shift 0.067 mV at tt, 0.031 mV at slow_cold and 0.44 mV at fast_hot against 0.3 mV; LVS of array_core matched.
       The fast_hot figure misses 0.3 mV and is listed in signoff/pending.
   * - E4
     - high
     - model_latency agrees by construction, since both harvests count clock
       cycles.
     - Open for the work on the model.
     - Not run here.
   * - E5
     - medium
     - make harvest hides a failing post script, and the hand-run deck has no
       cells line.
     - Open for the work on the make recipes.
     - Not run here.
   * - E6
     - medium
     - Each harvest on the extracted array took 30.2 to 33.5 minutes against
       the 40-minute time-out of its bench.
     - KLU for the matrix and a maximum step of 200 ps. A profile of a
       slow_cold harvest put 819 s of 2097 s in factoring the matrix with the
       default solver and 131 s with KLU, and 70 % of the timepoints on the
       100 ps limit.
     - Each harvest of the CI run took 12.9 to 13.8 minutes on one thread with a wake 100 ns longer than before; the README gives the whole run.
   * - E7
     - medium
     - The documents disagreed with the run.
     - The README and this page name the run behind each figure. The
       datasheet, the crossings table and the attempts page are open.
     - Reading each document against the run it names.
   * - E8
     - low
     - cell_balance ranked raw aF and ignored neighbours; params.py, the APT
       cutoff and the sequencer bench had gaps.
     - scripts/cell_balance.py is retired in favour of the balance bench,
       which reports in mV at the cell. The rest is open.
     - tests/test_balance.py: known answers, a swapped sign, worst values in
       both orders and damaged runs.

7. Review of the changed plan after the drawn array
===================================================

The changes to the plan for the balanced cell were reviewed by one reviewer by
reading alone. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - F1
     - high
     - A hold of q and qb through the erase path would raise the wordlines
       through the start of the wake and fight the precharge.
     - No hold path. The VDDC-tied well and the symmetry keep q and qb
       together while HOLD is high.
     - Harvest wl_wake and energy rows, at most 14.8 mV against 50 mV, and 41.2 pJ at tt.
   * - F2
     - high
     - Dummies on the real row rails with their nodes on VSS or VDDA would
       put always-on devices across the starved stack.
     - The edge columns hold q on VDDC, qb on VSSC and the access gates on
       VSS, so each device is off or shorted, and the edge rows have rails of
       their own tied to VSS.
     - Model row current and the harvest's decisions at every corner; LVS of
       array_core matched.
   * - F3
     - medium
     - With the well band through the middle of each row, ties at the row
       ends would leave the middle columns more than 20 um from an n-well tie
       (LU.a).
     - An n-well tie at every inner column boundary, on VDDC through a via
       stack, so every cell sees the same ties on both sides.
     - The project's own LU.a script (scripts/rule_lua.py) found no violation,
       worst distance 1.67 um against 20 um.
   * - F4
     - high
     - The new model rows compare the block decks with the harvest, and the
       model has no VDDC rise.
     - Open for the work on the model.
     - Not run here.
   * - F5
     - medium
     - A bisection on the whole extracted array would take about 4
       core-hours.
     - Every cell's q and qb gate nets become ports of a copy of the
       extraction, and a differential gate source on each is found by secant
       steps for all 256 cells at once. Each power-up starts from the woken
       array's operating point with HOLD high, and the neighbour runs force
       the even columns and read the odd ones.
     - The bench took 3.0, 6.2 and 2.4 minutes at tt, slow_cold and fast_hot, six or seven power-ups each.

8. Review of the balanced cell
==============================

The landing of the point-symmetric cell was read as at a design review, with
one whole CI run on a clean clone, the layout compared shape by shape with its
180-degree image, two balance runs of changed layouts and short power-up runs
cut from the harvest. The findings are listed in the table below, most severe
first.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - G1
     - high
     - Precharged bitlines through start and wake leak into the floating q
       and qb through access devices of unequal threshold: 20.9 to 29.3 mV at
       HOLD release in the CI run of commit 2c14fc8.
     - BLCLAMP from the sequencer holds the bitlines at VSS from the
       discharge until release; precharge first runs in release.
     - Own row hold_split. The bitline leakage is gone, but the charge that
       each access device leaves on its node when the wordlines fall in the
       discharge still splits the cells (20.5 to 21.7 mV at tt and slow_cold, 3.0 to 4.5 mV at fast_hot in the CI run of commit 2a0e0b6). Three recorded
       attempts (make hold-split-attempts) miss 2 mV; listed in
       signoff/pending.
   * - G2
     - high
     - neighbour_shift 0.44 mV at fast_hot through the gap that each n-well
       tie leaves in the poly shield (2.85 aF between neighbours).
     - A poly ring on VDDC around each tie, joined to the shields, with the
       cell 2.28 um wide.
     - Coupling bench: no capacitor between cells (0 aF). Balance bench
       (CI run of commit 2a0e0b6: neighbour shift under 0.001 mV and cell offset at most 0.133 mV at every corner). Kit DRC clean, LVS matched, own LU.a worst 1.71 um. The
       ring_open fault (upper half of one ring left out, 1.35 aF) fails
       neighbour_coupling.
   * - G3
     - medium
     - decide_after_settle ends its window before HOLD falls, and nothing
       judged the stack drives while the cells decide.
     - Own row bias_during_decision on VDDA - STACK_P and STACK_N - VSS from
       HOLD's fall to the last decision. The replicas are fed three and six
       times as much (17.5 and 35 row stacks wide), and the lines are
       decoupled with about 0.5 pF of MIM each (STACK_P to VDDA, STACK_N to
       VSS). decide_after_settle keeps its definition and
       says that it is measured while HOLD clamps the rails.
     - With four-stack replicas 5.7 mV at tt and 6.9 mV at fast_hot (outside CI,
       seed 1); now 1.80 to 2.47 mV over every corner and sample in the CI run of commit 2a0e0b6. tests/test_harvest_measures.py gives the measure a
       known answer and fails on a missing trace.
   * - G4
     - medium
     - The drawn-cell estimate added a signed offset to a fitted mean that is
       itself a sample mean, so it could exceed the schematic estimate.
     - The Gaussian is moved by the largest cell_offset plus neighbour_shift
       toward whichever side lowers the estimate, and the figure is a lower
       bound.
     - tests/test_entropy_math.py, a fitted mean of either sign; the CI run
       prints the bound at or below the schematic estimate (0.0957 to 0.1240 bit against 0.0958 to 0.1240 bit in the CI run of commit 2a0e0b6).
   * - G5
     - medium
     - The dummy column's straps put both diffusions of one device on a
       starved rail, and the extraction gave it the whole rail as a junction
       (18.5 pm2 on VSSC, 10.8 pm2 on VDDC).
     - Both straps removed; the dummy's own pull-up and pull-down hold q and
       qb, with the gates of its qb half on VDDC; ns_dummy.spice follows.
     - tests/test_extraction.py: the largest junction is 0.34 pm2, a row
       stack finger's own. LVS matched.
   * - G6
     - medium
     - Nothing checked the balance deck's polarity or the split of its
       differential source.
     - A test of the deck's text, and make balance-check with +2 mV planted
       on the gates of xr7c7.
     - tests/test_balance.py. make balance-check (tt, outside CI) read
       1.9905 mV at xr7c7 and -0.0005 mV at both row neighbours before the
       ring and the new stack bias, and 1.894 mV on the final tree, outside
       its 0.1 mV tolerance; listed in signoff/pending.
   * - G7
     - low
     - harvest_post.py did not read the log, so a failed measure could carry
       the previous cell's value.
     - The deck sets each measured value to 1e99 before its measure, and the
       post script fails on a failed measure in run.log or an unset value.
     - tests/test_harvest_post.py, a log with a failed measure.

9. Review of the changed plan after the balanced cell
=====================================================

The changes to the plan were reviewed by one reviewer by reading and by short
reduced decks. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - H1
     - high
     - Bitlines left floating with precharge off still rise 53 to 71 mV with
       the VDDA ramp and split q and qb by up to 19 mV at fast_hot.
     - BLCLAMP, a control of its own on the always-on supply (section 8, G1).
     - Harvest records the bitlines at VSS through start and wake (outside CI,
       tt, seed 1); hold_split as in G1.
   * - H2
     - high
     - Judged against VSS, the stack drives measure VDDA, and a precharge of
       32 bitlines while the cells decide moves them by 27 to 31 mV.
     - Each drive is judged against its own supply, STACK_P is decoupled to
       VDDA, and the first precharge runs in release.
     - bias_during_decision as in G3.
   * - H3
     - medium
     - Timed against the row's swing at STACK_FULL, every cell of a row
       seemed to decide within 2 ps, when the rails charged.
     - A cell has decided at the first time \|q - qb\| reaches 0.9 of its
       own row's VDDC - VSSC at that moment.
     - tests/test_harvest_measures.py gives the definition a known answer on
       a rising rail. The harvest prints each row's spread of decisions
       beside its spread of separations (43.5 to 46.1 ns of decisions against 45.5 to 47.1 ns of separations at tt in the CI run of commit 2a0e0b6).
   * - H4
     - medium
     - A layout fault that reruns the balance bench costs about 11
       core-minutes and would push CI over its budget.
     - The coupling bench reads the extraction in under a second, and the
       ring fault aims at its neighbour_coupling row. The strap fault stays
       on cell_offset.
     - The whole run's core-minutes in the README (99.5 core-minutes and 21.3 minutes on 8 cores for the CI run of commit 2a0e0b6, against 146.3 before).
