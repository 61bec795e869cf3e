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
that made it. A figure of an earlier state of the design also names the commit
of its run, and the present state is that of the CI run of commit daf7855. Where
the run has not been made, the entry says so.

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
     - Stack bias bench (benches/stack_bias.sp), full-mode current. On the
       first landing (commit 4adb3f5), at tt with seed 1 (``python3
       benches/run_deck.py benches/stack_bias.sp --corner tt --seed 1``), it
       drew 0.023 uA in full mode and 7.25 uA in the weak mode, and the
       harvest at tt drew 43.6 pJ in the sign-off run of that commit. With
       the larger replica feeds of G3 the CI run of commit 2a0e0b6 gave
       58.5 pJ at tt, sample 1, and a full-mode current of at most 0.218 uA
       on the model bench.
   * - R3
     - high
     - A weak replica fed at a sixteenth of a row's current cannot settle the
       bias lines within the wake.
     - Replicas four row stacks wide at four times a row's current, and a
       preset of both lines to VDDA during the start phase.
     - Stack bias bench settling time, and the harvest's stack_settle_ns.
       In the sign-off run of the first landing on commit 4adb3f5 (``signoff
       run signoff/entropy_array.toml``, tt sample 1) the harvest settled the
       lines within 5 mV of their value at HOLD release 23 ns after VDDA
       reached 95 %. The stack bias bench of that commit at tt with seed 1
       gave 189 ns against the value 5 ns before STACK_FULL, because the
       deciding cells disturb the lines afterwards. The replicas have been
       17.5 and 35 row stacks wide since G3, and the own row bias_settle gave
       27.4 ns at tt, sample 1, and 56.2 ns at worst (slow_cold, sample 2) in
       the CI run of commit 2a0e0b6, against 100 ns.
   * - R4
     - high
     - The decoder would select a row while WL_EN is low.
     - The NOR of the predecoded lines takes WL_EN inverted on VDDA.
     - Decoder bench (benches/decoder.sp) and the harvest's wl_wake_max_mv.
       Fixed by the wordline clamps of D2, and no longer listed in
       signoff/pending. On the first landing the decoder bench at tt gave
       61 mV on the wordlines during the VDDA ramp, and the harvest of the
       sign-off run on commit eecb23c (``signoff run
       signoff/entropy_array.toml``, sample 1) gave 247 mV at tt and 319 mV
       at slow_cold, against 50 mV. Every VDDC is clamped by HOLD during the
       ramp, so no cell was powered, and once VDDA had settled the wordlines
       stayed under 0.2 mV. The own row wl_wake gave at most 12.9 mV
       (fast_hot, sample 2) in the CI run of commit 2a0e0b6.
   * - R5
     - high
     - With minimum devices the entropy ratio is about 1.05.
     - Longer pair devices under the read-ratio budget. Three recorded
       attempts.
     - Entropy bench, with the attempts in Entropy Estimate of the Cell
       Arrays. On the first landing (commit 4adb3f5) the ratio lay between
       1.00 and 1.08 at every corner. In the CI run of commit 2a0e0b6 it lay
       between 1.028 (tt, sample 1) and 1.126 (fast_hot, sample 2), and the
       three attempts rerun on that tree end between 0.992 and 1.118. The
       row is unmet and out of reach, and signoff/pending lists it.
   * - R6
     - medium
     - Decoder skew can pulse the next wordline and corrupt the reference.
     - All 256 states are recorded once at the end of release, and ADDR moves
       half a cycle after WL_EN falls.
     - The harvest records and compares the reference (benches/harvest.sp).
       A record-level case in tests/test_harvest_post.py, where a cell of the
       next row changes before its read, gives one read flip and one word
       error. The transistor run with a forced 150 ps pulse was made on the
       read column bench at fast_hot (``make access``, recorded in commit
       b6df4c4). The pulsed wordline peaked at 1.35 V and flipped its cell,
       which is the disturbance that moving ADDR after WL_EN prevents (see
       the note after the table of section 4). Pending no longer lists it.
   * - R7
     - medium
     - VDDA droops 160 to 270 mV per row read.
     - 40 um thick-oxide header and 5 pF decap; the budget is set at each
       wordline rise.
     - Harvest prints vdda_at_wl_min_v and vdda_dip_mv. In the sign-off run
       of the first landing on commit 4adb3f5 (``signoff run
       signoff/entropy_array.toml``, tt sample 1) VDDA was at least 1.192 V at
       every wordline rise and dipped by at most 102 mV. The CI run of commit
       2a0e0b6 gave 1.191 V and 68.8 mV at tt, sample 1.
   * - R8
     - medium
     - VSSC bounce over 50 mV with an 8 um level-down stack.
     - A 16/0.13 level-down stack.
     - Harvest prints vssc_bounce_mv (fast_hot). In the sign-off run of the
       first landing on commit eecb23c (``signoff run
       signoff/entropy_array.toml``, fast_hot, samples 1 and 2) the worst
       VSSC bounce was 44.7 mV. The CI run of commit 2a0e0b6 gave 45.9 mV.
   * - R9
     - medium
     - One slow_cold harvest takes 12 to 20 minutes and faults on harvest rows
       would push CI far past its aim.
     - Only probed nodes are saved, the clock stays inside the co-simulation,
       and no fault aims at a harvest row.
     - Run times in the README's results. In the sign-off run of the first
       landing on commit eecb23c (``signoff run -j 8
       signoff/entropy_array.toml``) a harvest took 17 to 20 minutes with six
       harvests sharing 8 cores. In the CI run of commit 2a0e0b6 a harvest
       took 9.0 to 9.7 minutes of simulation on one thread, six in parallel.
   * - R10
     - medium
     - The first planted stack_bias fault could not fail the rows it aimed at.
     - The fault swaps STACK_FULL's polarity and aims at the model's parameter
       bench.
     - The model bench and the fault are built. In the CI run of commit
       2a0e0b6 the fault raised the model bench's row current to 10.0 uA.
       Since the wake deck carries the rows' own loads, the row current
       misses at fast_hot without the fault, so the fault is now judged by
       model_full_current (K6).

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
     - Rewake bench. On the first landing (commit 4adb3f5), at tt with seed 1
       (``python3 benches/run_deck.py benches/rewake.sp --corner tt --seed
       1``), every cell was within 1 mV 0.8 ns after ERASE rose, and no cell
       repeated the state it was forced to before the erase, against 256 of
       256 in benches/rewake_noerase.sp (run with the earlier discharge
       order). The worst imbalance at the next wake was 25 mV against the 1 mV
       budget. That budget mixed mismatch with remanence, and D3 in section 4
       replaces it with the remanence alone.
   * - S2
     - fixed
     - Cells decide during the VDDA ramp, before the weak bias settles, and
       the check looked only at the last cell of a row.
     - HOLD clamps every VDDC to VSS through the start and the first 15 wake
       cycles, so no cell is powered until the bias has settled.
     - Harvest prints first_separation_ns (earliest cell of all 256, after
       HOLD falls), decision_after_settle_ns and last_decision_margin_ns
       (latest cell before STACK_FULL). In the sign-off run of the first
       landing on commit 4adb3f5 (``signoff run signoff/entropy_array.toml``,
       tt sample 1) the first cell separated 12.7 ns after HOLD fell and
       152 ns after the lines settled, and the last decided 593 ns before
       STACK_FULL. The CI run of commit 2a0e0b6 gave 46.2 ns, 180.6 ns and
       292.6 ns at tt, sample 1.
   * - S3
     - fixed
     - The plain cell was judged at full rails, where no plain cell decides,
       which inflates the ratio.
     - The entropy bench finds the supply at which the plain cells decide in
       a power-up transient through the real header and judges them there.
       The full-rail ratio is printed as an extra figure.
     - Entropy bench, plain_decision_v and ratio_full_rail. On the first
       landing (commit 4adb3f5, ``python3 benches/entropy.py --corner tt
       --seed 1``) the plain cells decided at 0.773 V, where the ratio was
       1.066, against 1.128 at full rails. The CI run of commit 2a0e0b6 gave
       0.752 V, 1.028 and 1.080 at tt, sample 1.
   * - S4
     - fixed
     - The plain cell at minimum L against a longer noise-sensitive pair
       credits the length to the technique.
     - plain_half has the same lengths as ns_half, with widths scaled for the
       area share of the stacks.
     - Entropy bench prints ratio_stacks_full, which must be near 1. The run
       of the first landing above gave 0.986, and the CI run of commit
       2a0e0b6 gave 0.941 at tt, sample 1.
   * - S5
     - fixed
     - A reset during a harvest skips the discharge, so the next harvest sees
       the old bits.
     - Reset leaves the sequencer in a reset-erase: VDDA on, HOLD, PRESET and
       ERASE high, then the discharge, with BUSY high and no request accepted.
     - tests/test_sequencer.py resets in the middle of a read and requests at
       once. The sequencer's self-checking bench around the model
       (benches/sequencer_tb.sv) resets in every phase, in the reset erase and
       in the reset discharge, and is the row sequencer_bench. The CI run of
       commit 2a0e0b6 gave 0 failures there and 0 unknown outputs in
       sequencer_reset.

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
       benches/run_deck.py benches/standby.sp --corner fast_hot``, recorded in
       commit b6df4c4) the clamp pulled the highest Q under 10 % of VDD
       0.15 ns after SLEEP rose, the gated macro drew 13.3 nA and the 16
       receivers 94.4 nA. Without the clamp, on a copy, Q stayed at 187 mV at
       slow_cold. The CI run recorded in the README at commit a3dbae8 gave the
       same 13.3 nA on the extracted array, and the CI run of commit 2a0e0b6
       gave 13.7 nA.
   * - D2
     - medium
     - Wordlines reached 247 mV at tt and 319 mV at slow_cold during the VDDA
       ramp, against 50 mV.
     - Per wordline, two 0.6 um nMOS in series to VSS, gated by HOLD and by
       ERASE inverted on VDD (circuits/wl_clamp.spice). HOLD covers the ramp
       and is low during every read, and the clamp is off while ERASE is high.
     - The decoder bench with a 30 ns ramp gave 1.8 mV at tt, 2.6 mV at
       slow_cold and 1.3 mV at fast_hot (``python3 benches/run_deck.py
       benches/decoder.sp --corner CORNER``, recorded in commit b6df4c4),
       against 61 mV without the clamp. The harvest prints wl_wake_max_mv,
       which is now the row wl_wake of the project's own configuration. The
       CI run recorded in the README at commit a3dbae8 gave at most 15.9 mV
       (fast_hot, sample 2) on the extracted array, and the CI run of commit
       2a0e0b6 gave 12.9 mV (fast_hot, sample 2).
   * - D3
     - medium
     - The rewake budget of 1 mV mixed mismatch with remanence.
     - The rewake bench forces every cell to the complement of its natural
       state and, in a second run, to its natural state, and compares the two
       next wakes cell by cell.
     - ``make rewake CORNER=tt SEED=1`` and ``CORNER=slow_cold`` on the
       schematic of the first drawn cell, recorded in commit cfebab1. The worst
       per-cell difference of the two wakes at HOLD fall was 0.040 mV at tt
       and 0.0022 mV at slow_cold, with no forced repeats and no cell whose
       second wake depends on the forced state. With the clamped bitlines,
       before the stack bias took its final sizes, ``make rewake`` at tt,
       seed 1, gave 0.0029 mV (the README's figure since commit 5b240d4).
       The deck without the erase (benches/rewake_noerase.sp, tt, seed 1)
       gave 493 mV and 256 forced repeats. After an erase every cell starts its next wake with up to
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
       loads, seeds 1 and 2 (``make access``, recorded in commit b6df4c4):
       84 ps at tt, 146 ps at slow_cold and 52 ps at fast_hot, with wordline
       to Q of 0.28 ns, 0.47 ns and 0.20 ns. K2 later raised the budget
       input from 100 mV to 232 mV, five measured offset sigmas.
   * - D5
     - medium
     - Attempts 2 and 3 at the entropy ratio ran on copies under build/, so
       they could not be rerun from the repository.
     - The longer halves of attempt 2 are sources in circuits/attempts/, and
       scripts/entropy_attempts.py writes the feed variants of attempt 3 from
       circuits/stack_bias.spice.
     - ``make entropy-attempts`` reran all three and printed their tables.
       In the rerun recorded in commit b6df4c4 the ratio lay between 1.004
       and 1.088 against 2. The rerun on the tree of commit 2a0e0b6 ends
       between 0.992 and 1.118.

The record-level case of the forced wordline pulse stays in
tests/test_harvest_post.py. The read column bench was also run once at
fast_hot with a 150 ps pulse on the select of the row after the one just read,
as WL_EN falls (``make access``, recorded in commit b6df4c4). That wordline
peaked at 1.35 V and the cell on it flipped (pulse_flips = 1), which is the
disturbance the ordering of ADDR half a cycle after WL_EN prevents.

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
     - ``signoff sim signoff/entropy_array.toml harvest --corner tt`` on
       commit 1ebce50 printed harvest.model_error_pct of 0.037 % and 0.034 %
       for samples 1 and 2. The CI run of commit 2a0e0b6 gave 0.021 % and
       0.020 % at tt on the row model_latency. tests/test_harvest_post.py
       feeds the post a folder without run.sp, one whose deck has no cells
       line and one with no model library, and each fails with its message.
   * - C2
     - high
     - The extracted array is flat, so the hierarchical probe
       xdut.xarray.xr0c0.q does not exist.
     - The harvest generator writes the flat names (xdut.xarray.xr0c0_q),
       and ``make harvest`` swaps the extraction in for the schematic array
       as sign-off does.
     - A harvest on the extracted array at slow_cold, seed 1, recorded in
       commit b6df4c4, resolved all 512 cell probes and read 0 bit errors
       (``python3 benches/run_deck.py benches/harvest.sp --corner slow_cold
       --seed 1 --cell array_core=build/extracted/array_core.spice``).
   * - C3
     - high
     - With ties along every row, one dropped tie never leaves an N+ area
       more than 20 um from a tie.
     - The planted layout fault is a slip in the tie procedure: the inner
       loop steps by the array width instead of the tie pitch. The real ties
       are not thinned.
     - On a patched copy of the first drawn array (recorded in commit
       b6df4c4) the own LU.b script found 212 N+ areas up to 57.1 um from a
       tie, and the kit's DRC 194 LU.b errors. Both are [[fault]] entries of
       signoff/array_core.toml, and both caught the fault in the CI run of
       commit 2a0e0b6.
   * - C4
     - medium
     - A harvest on the extracted array could come near the 40-minute limit
       of its bench.
     - The configurations run side by side. The wake is 45 cycles, set from
       the latest cell decision at slow_cold on the schematic (297 ns after
       SLEEP fell) plus more than 100 ns.
     - The extracted slow_cold harvest above took 25 minutes with five other
       simulations on the machine, with its last decision 136 ns before
       STACK_FULL. In the CI run recorded in the README at commit a3dbae8
       (``.ci/run`` on a clean clone, 8 cores) each harvest took 26 to
       28.5 minutes, the last decision came 156 ns to 269 ns before
       STACK_FULL, and the whole run took 36.2 minutes and 200 core-minutes.
       The wake has since grown to 55 cycles (E6) and then 57 (K7). In the
       CI run of commit 2a0e0b6 each harvest took 9.0 to 9.7 minutes of
       simulation, and the whole run 21.3 minutes and 99.5 core-minutes.
   * - C5
     - medium
     - A dummy ring that shares nets with the real array fails LVS.
     - Every dummy device has drain, gate and source on one net, VSS for
       nMOS and VDDA for pMOS, so LVS drops it.
     - LVS of array_core matched (``signoff run signoff/array_core.toml``).
       It matched again in the CI run of commit 2a0e0b6, with 1992 devices
       and 53 ports.

6. Review of the drawn array and the model
==========================================

The landing of the drawn array, the model, the logic and the datasheet was read
as at a design review, with one whole CI run, about 40 one-row power-ups cut from
the extraction, the model run with scaled parameters and mutations of the
sequencer. The findings are listed in the table below with their fixes and the
runs that cover them. E4, E5, E7 and E8 (but for the cell balance script) were
left open for the work on the model and the documents. They are fixed in this
tree, and their rows give what stands now.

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
     - Balance bench neighbour shift 0.067 mV at tt, 0.031 mV at slow_cold
       and 0.44 mV at fast_hot against 0.3 mV, and LVS of array_core matched.
       The fast_hot figure missed 0.3 mV. The poly ring of G2 closed the
       gap, the CI run of commit 2a0e0b6 gave under 0.001 mV at every corner,
       and pending no longer lists it.
   * - E4
     - high
     - model_latency agrees by construction, since both harvests count clock
       cycles.
     - The model is judged against the harvest by own rows model_vdda_ramp,
       model_bias_settle_match, model_median_decision, model_energy and
       model_wl_to_data, each within 15 % at every corner and sample. The
       model gained the VDDC rise, as a rail delay and a regeneration time
       fitted from planted offsets on a wake deck with the rows' real loads.
       A model cell still undecided at STACK_FULL fails the model run.
       model_latency still agrees by construction in the clocked sequence.
     - The largest error of the five model rows is 12.3 % (model_wl_to_data, slow_cold, sample 1) in the CI run of commit
       daf7855. tests/test_model.py runs the model with regeneration 100 times
       slower and expects the run to fail on the undecided cells.
   * - E5
     - medium
     - make harvest hides a failing post script, and the hand-run deck has no
       cells line.
     - Recipes run with bash -o pipefail. benches/run_deck.py writes run.sp
       with ``.include cells.spice`` as sign-off does, so a harvest run
       outside CI also runs the model comparison.
     - tests/test_make.py plants a failing post script and expects make to
       fail, and checks that a hand-run deck is laid out as sign-off writes
       it.
   * - E6
     - medium
     - Each harvest on the extracted array took 30.2 to 33.5 minutes against
       the 40-minute time-out of its bench.
     - KLU for the matrix and a maximum step of 200 ps. A profile of a
       slow_cold harvest put 819 s of 2097 s in factoring the matrix with the
       default solver and 131 s with KLU, and 70 % of the timepoints on the
       100 ps limit.
     - Each harvest of the CI run took 12.9 to 13.9 minutes of simulation on
       one thread with a wake 100 ns longer than before (55 cycles). The
       README gives the whole run.
   * - E7
     - medium
     - The documents disagreed with the run.
     - The documents are brought to one run, the CI run of commit daf7855. The
       pictures are written only by ``make datasheet``, which names the run
       in each footer.
     - Reading each document against the CI run of commit daf7855.
   * - E8
     - low
     - cell_balance ranked raw aF and ignored neighbours; params.py, the APT
       cutoff and the sequencer bench had gaps.
     - scripts/cell_balance.py is retired in favour of the balance bench,
       which reports in mV at the cell. params.py raises on a leakage below
       -5 nA and on a zero or negative current. apt_cutoff raises where the
       cutoff would exceed the window. The sequencer bench resets during the
       reset erase and raises REQ inside the discharge.
     - tests/test_balance.py covers known answers, a swapped sign, worst
       values in both orders and damaged runs. tests/test_model_params.py
       and tests/test_records_entropy.py hold the leakage, current and cutoff
       cases. benches/sequencer_tb.sv runs reset_in_reset and
       request_in_discharge within the row sequencer_bench.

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
     - Harvest wl_wake and energy rows. The CI run of commit 2c14fc8 gave at
       most 14.8 mV against 50 mV, and 41.2 pJ at tt. With the larger
       replica feeds of G3 the CI run of commit 2a0e0b6 gave 12.9 mV and
       58.5 pJ at tt, sample 1.
   * - F2
     - high
     - Dummies on the real row rails with their nodes on VSS or VDDA would
       put always-on devices across the starved stack.
     - The edge columns hold q on VDDC, qb on VSSC and the access gates on
       VSS, so each device is off or shorted, and the edge rows have rails of
       their own tied to VSS.
     - Model row current and the harvest's decisions at every corner, and LVS
       of array_core. In the CI run of commit 2a0e0b6 the harvests read 0 bit
       errors at every corner, the model row current read 0.312 to 1.93 uA
       and LVS matched. The model's wake deck has since gained the rows' real
       loads, and its row current misses at fast_hot (K6).
   * - F3
     - medium
     - With the well band through the middle of each row, ties at the row
       ends would leave the middle columns more than 20 um from an n-well tie
       (LU.a).
     - An n-well tie at every inner column boundary, on VDDC through a via
       stack, so every cell sees the same ties on both sides.
     - The project's own LU.a script (scripts/rule_lua.py) found no violation.
       The worst distance was 1.67 um against 20 um in the CI run of commit
       2c14fc8, and 1.71 um with the 2.28 um cell of G2 in the CI run of
       commit 2a0e0b6.
   * - F4
     - high
     - The new model rows compare the block decks with the harvest, and the
       model has no VDDC rise.
     - The model gained the VDDC rise of E4, fitted on a wake deck that
       carries each deciding row's n-well diode, dummies and wiring.
     - The five model rows of E4 in the CI run of commit daf7855.
   * - F5
     - medium
     - A bisection on the whole extracted array would take about 4
       core-hours.
     - Every cell's q and qb gate nets become ports of a copy of the
       extraction, and a differential gate source on each is found by secant
       steps for all 256 cells at once. Each power-up starts from the woken
       array's operating point with HOLD high, and the neighbour runs force
       the even columns and read the odd ones.
     - In the CI run of commit 2c14fc8 the bench took 2.7, 6.5 and
       2.2 minutes at tt, slow_cold and fast_hot, with six, seven and six
       power-ups.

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
     - With the four-stack replicas of commit 2c14fc8 the drives moved 5.7 mV
       at tt and 6.9 mV at fast_hot (harvests outside CI at seed 1, recorded
       in commit 5abbd40). The CI run of commit 2a0e0b6 gave 1.80 to 2.47 mV
       over every corner and sample. tests/test_harvest_measures.py gives the
       measure a known answer and fails on a missing trace.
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
     - In the CI run of commit 2a0e0b6 tests/test_extraction.py found the
       largest junction to be 0.34 pm2, a row stack finger's own, and LVS
       matched.
   * - G6
     - medium
     - Nothing checked the balance deck's polarity or the split of its
       differential source.
     - A test of the deck's text, and make balance-check with +2 mV planted
       on the gates of xr7c7.
     - tests/test_balance.py. make balance-check (tt, outside CI) read
       1.9905 mV at xr7c7 and -0.0005 mV at both row neighbours before the
       ring and the new stack bias (recorded in commit 5abbd40). On the tree
       of commit 2a0e0b6 it read 1.894 mV, outside its 0.1 mV tolerance, and
       the miss is listed in signoff/pending.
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
     - A harvest outside CI at tt, seed 1, recorded in commit 5abbd40, held
       the bitlines at VSS through start and wake, as did the harvests of
       the CI run of commit 2a0e0b6. hold_split is judged as in G1.
   * - H2
     - high
     - Judged against VSS, the stack drives measure VDDA, and a precharge of
       32 bitlines while the cells decide moves them by 27 to 31 mV.
     - Each drive is judged against its own supply, STACK_P is decoupled to
       VDDA, and the first precharge runs in release.
     - bias_during_decision as in G3, 1.80 to 2.47 mV in the CI run of
       commit 2a0e0b6.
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

10. Review of the self-timed read
=================================

The landing that made the sense enable self-timed also changed the sense
amplifier, the read rows, the entropy bench and the model's wake deck. Its
findings are listed in the table below, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - K1
     - high
     - A StrongARM latch driving a NAND SR latch directly held its last
       decision. A nominal amplifier with Q low needed BL 60 mV above BLB
       before Q rose (staircase of benches/sense_amp.sp at tt, outside CI, on
       commit 2e9f330 before the fix).
     - An inverter on each output feeds a NOR latch, so both outputs see the
       same load whatever the latch holds.
     - The nominal amplifier reads 2 mV of either sign. The mismatch run of
       32 amplifiers (``make sense-offset`` on commit 2e9f330) gives an
       offset sigma of 35.1 to 46.4 mV over the corners and both samples.
   * - K2
     - high
     - The access sweep took 100 mV of bitline split as enough, while five
       measured offset sigmas of the sense amplifier are 232 mV.
     - Own rows read_split of both configurations (harvest and array_read)
       ask for at least 232 mV of split as the self-timed sense enable rises.
     - The smallest bitline split at SAE is 505.6 mV in the harvests and 729.2 mV in array_read in the
       CI run of commit daf7855.
   * - K3
     - high
     - With SAE half a cycle after the wordline, wl_to_data stayed a figure
       of the clock (5.05 ns at worst in the CI run of commit 2a0e0b6,
       against the 4 ns stretch).
     - circuits/sae_timer.spice fires SAE from a replica read path. A replica
       select follows the row decoder's path, a replica wordline driver
       drives 73 fF of MIM, and twelve replica cells discharge a 73 fF
       replica bitline into a detector. SAE_CLOCKED from the sequencer, taken
       only in idle, selects the clocked enable as a test mode.
     - wl_to_data of 0.55 to 1.692 ns in
       the CI run of commit daf7855, against the 4 ns stretch. The clocked mode
       is kept by own rows read_clocked and read_clocked_flips at tt on the
       one-column bench.
   * - K4
     - medium
     - A sense enable fired from WL_EN with the replica bypassed still read
       the one-column bench without error (271 mV of split at tt), because
       that bench drives the selects directly.
     - array_read drives WL_EN through the row decoder, as the macro does.
       The planted fault sae_replica_bypassed aims at array_read.
     - With the fault and the sense amplifier that still drove its latch
       directly, array_read latched 16 wrong bits at tt and slow_cold (outside
       CI). With the isolated latch the amplifier regenerates while the
       bitlines split, and column 0 of array_read read wrong at every corner
       and sample of the CI run of commit daf7855, which caught the fault.
       The bench now times the amplifier's decision rather than Q, so such a
       read gives every figure: 15 to 16 wrong bits in each of the six runs
       of the CI run of commit 303da98.
   * - K5
     - medium
     - The entropy bench judged the noise-sensitive cell at the settled wake
       rails (0.80 to 1.00 V of VDDC), while the cells decide as VDDC rises
       (0.43 to 0.78 V). The ratio moved by up to 4.6 % between the two
       (``make entropy-decision`` on commit 88d3f4c, in the record of the
       entropy ratio at the settled and at the decision rails).
     - A wake transient of the array gives each corner's decision rails, and
       the same 256 half pairs are judged there. The settled-rail ratio stays
       printed as ratio_settled.
     - On commit 88d3f4c the ratio at the decision rails lay between 1.008
       (slow_cold, sample 1) and 1.134 (fast_hot, sample 2). The row stays
       unmet and out of reach in signoff/pending.
   * - K6
     - medium
     - The model's wake deck gained the rows' real loads, so
       model_row_current reads 2.02 to 2.18 uA at fast_hot against at most
       2 uA, and the STACK_FULL polarity fault aimed at a row that fails
       without it.
     - The fault is judged by model_full_current, which passes without it and
       which the fault raises about 1300 times. The stack bias is unchanged,
       and the row current is listed in signoff/pending.
     - Model bench at fast_hot, samples 1 and 2 (``signoff sim`` outside CI
       on commit 822a460), 2.02 to 2.18 uA.
   * - K7
     - low
     - After 55 wake cycles the latest cell decision at slow_cold came
       98.0 ns before release in one mismatch sample, against at least
       100 ns.
     - The wake is 57 cycles, which keeps 100 ns with 18 ns to spare.
     - decide_before_release gave
       118.0 ns (slow_cold, sample 2) in the CI run of
       commit daf7855.
