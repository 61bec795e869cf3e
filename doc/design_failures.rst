=======================================
Entropy array design failures and fixes
=======================================

1. Failures met
===============

Each design failure met so far is listed below with its cause and its fix, in
the order it was met. A failure that is still open is also in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - failure
     - cause
     - fix
   * - Transients of the array with four or more rows stopped with "timestep
       too small" shortly after HOLD fell.
     - With per-device mismatch, 256 cells start to regenerate together from
       near zero rails, and the default maximum step let the integrator step
       into a region it could not leave. Without mismatch the same deck ran.
     - A maximum step of 0.1 ns in the harvest, stack bias and rewake decks.
       At 0.25 ns two slow_cold samples of the harvest and one tt sample still
       stopped there, with gear and with trapezoidal steps alike.
   * - The harvest's operating point took minutes of gmin and source stepping.
     - Before the first clock edge the co-simulated sequencer's outputs are
       unknown, and the bridges drove every control line to mid-rail, half
       powering the macro.
     - The bridges give the idle levels for unknown outputs, and the harvest
       starts from the gated state with uic.
   * - The harvest took over 50 minutes at tt.
     - ngspice cuts trtol to 1 for the whole circuit once XSPICE devices are
       present, which roughly triples the steps, on top of the slow operating
       point above.
     - set xtrtol=7 in the start-up lines. One harvest then took 17 to 20
       minutes in ``signoff run -j 8 signoff/entropy_array.toml`` with the
       0.1 ns maximum step.
   * - The decoder's select lines rose to half of VDDA during the VDDA ramp.
     - Until VDDA passes the nMOS threshold no pull-down of the NOR3
       conducts, while the gates around the select line couple it up.
     - Open. The wordlines stay at about 60 mV, every VDDC is clamped then,
       and a wider output nMOS made it worse (85 mV) through its overlap
       capacitance (benches/decoder.sp at tt, run outside CI with the kit header).
   * - An erase with powered cells left a bitline at 472 mV in the column
       bench (benches/read_column.sp at tt, run outside CI).
     - The cells pushed current into the bitline clamps.
     - The erase runs with HOLD high, so every VDDC is clamped to VSS and the
       cells are unpowered while the wordlines are high.
   * - After the erase the cells were recharged to about 0.25 V with 77 mV of
       imbalance (``python3 benches/run_deck.py benches/rewake.sp --corner tt
       --seed 1``, before the discharge change).
     - PRE_N fell at the start of the discharge while the wordlines were
       still high, so the precharge drove the bitlines into the erased cells.
     - PRE_N stays high and ERASE stays on through the discharge, so the
       bitline clamps hold the cells while the wordlines collapse with VDDA.
       The imbalance at the next wake fell to 25 mV in the same run after the
       change, with no cell repeating its forced state. The part of it that
       depends on the previous state is 0.040 mV at tt and 0.0022 mV at
       slow_cold (``make rewake``, seed 1).
   * - The forced runs of the rewake bench hung in gmin stepping for more
       than 10 minutes.
     - The operating point was solved with 256 latches pinned by .ic.
     - Every forced run starts with uic from a consistent set of about 890
       initial values (supplies, controls, bias, rails, bitlines and both
       nodes of every cell). Each run then takes 4 to 5 minutes.
   * - The decision supply of the plain cells read as about 2 nV.
     - While VDDA is near zero, nanovolt differences exceed VDDA / 2.
     - The last upward crossing is taken, and the cell must still be decided
       at the end of the run (``python3 benches/entropy.py --corner tt --seed
       1``).
   * - The entropy ratio stays near 1 against 2.
     - Trip offset and kT/C noise scale alike with device area and with the
       rail width, so a plain cell of equal area judged at its own decision
       supply ends up with the same noise-to-offset ratio.
     - Open after three attempts, each with its command in
       Entropy Estimate of the Cell Arrays.
   * - With the estimated wire loads removed from the schematic array, the
       wordlines rose to 619 mV during the VDDA ramp at slow_cold (harvest,
       ``python3 benches/run_deck.py benches/harvest.sp --corner slow_cold
       --seed 1``, schematic array).
     - No decoder pull-down conducts below the nMOS threshold, and a lighter
       wordline couples up further.
     - The always-on wordline clamp of circuits/wl_clamp.spice. The extracted
       harvest at slow_cold, seed 1, then gave 5.9 mV.
   * - The harvest on the extracted array stopped its bitline split measures
       with "no such vector as v(xdut.bl0,xdut.blb0)".
     - A meas in a control block takes no differential voltage.
     - The deck defines one difference vector per column with let and
       samples it at each SAE rise.
   * - The first access sweep read without error with 9 mV of bitline split at
       SAE (read column bench at slow_cold, no mismatch).
     - Without mismatch the sense amplifier has no offset, so any split
       reads.
     - The sweep runs two mismatch samples and also asks for at least 100 mV
       of split at SAE.
   * - The sense amplifier and read column decks stopped with "unknown
       subckt" when run at a corner outside CI.
     - Neither deck included the kit's standard cells that buffer its
       controls.
     - Both decks include sg13g2_stdcell.spice.
   * - The stack bias bench missed the 100 ns settling budget at every corner
       crossing (229 ns to 293 ns, ``make crossings``).
     - Its settle_ns is taken against the lines 5 ns before STACK_FULL, after
       the cells have decided and moved them, not against the wake bias.
     - The bench also prints settle_hold_ns, against the lines at HOLD
       release as the harvest measures it: 25 ns at tt and 24.9 ns to 36.3 ns
       at the crossings.
   * - The drawn level-down and level-up stacks are 1 um fingers (sixteen and
       four), while the replicas of stack_bias kept 4 um fingers. The wake
       row current in the entropy bench moved from 0.74 uA to 0.78 uA at tt
       with the stacks as drawn.
     - The row pitch leaves room for 1 um fingers only, and narrow fingers
       have a different threshold from wide ones, so the replica no longer
       mirrored the stack 4 to 1.
     - row_stack gives the drawn fingers (ng=16 and ng=4, with their junction
       areas) and the replicas use 1 um fingers too (ng=64 and ng=16). The
       stack bias bench at tt then gave 0.82 uA a row.
   * - Drawing the array, the kit's DRC flagged pSD.b, c, e, f and Cnt.g1 at
       every n-well tie, pSD.j and Gat.d in the row stack, and M2.c1 at the
       ends of the VDDA spine.
     - Magic grows the pull-up's P+ implant over an n-well tie placed 0.21 um
       from the pMOS diffusion, the stack's nMOS gates sat 0.23 um from the
       tie implant, and a via sat at a spine's end with no end cap.
     - The n-well tie line moved 0.15 um further out (cell height 2.44 um to
       2.59 um), the stack nMOS rose 0.15 um, and the spines run 0.3 um past
       the array.
   * - On the extracted array only 19.5 % of the cells powered up to a one at
       slow_cold, seed 1, against 46 % on the schematic.
     - The storage nodes did not see the same surroundings: q coupled 113 aF
       to VSSC and qb 107 aF to VDDC, against 49 aF and 44 aF the other way,
       so the rising row rails pushed qb up more than any mismatch.
     - Two twisted cross-couplings were drawn and extracted on copies and left
       a worst mismatch of 61 aF and 104 aF, because the q and qb wires must
       cross the cell's centre line on different layers. The cell was then
       redrawn point-symmetric (2.20 um by 4.40 um, nMOS pairs on both long
       edges, pull-ups in an n-well band through the middle) and placed by
       translation, which brings q against qb to 0.00 aF on every row rail in
       the centre cells. See the balance bench figures in the README.
   * - In the first CI run on the extracted array the standby bench did not
       finish within its 10 minutes, so the standby row and the header-gate
       fault could not be judged.
     - The extracted array's 7,000 capacitors slow every step of the 500 ns
       transient, which ran at a 0.25 ns maximum step.
     - The transient stops at 400 ns, with the window at 300 to 400 ns, at a
       2 ns maximum step (same 13.3 nA at fast_hot), and the bench may take 20
       minutes. It then took 7.4 minutes in CI.
   * - In the same run the own row decide_after_settle read -30.6 ns at
       fast_hot against at least 100 ns.
     - The first cell to pass 0.1 V of imbalance does so while HOLD clamps its
       rails, pushed by the drawn cell's unequal coupling (the failure above),
       so the figure shows no decision.
     - Fixed with the point-symmetric cell and the n-well tied to VDDC (the
       two entries below).
   * - The model's energy was 44.2 pJ against 35.5 pJ on the transistors at
       tt, sample 1 (first harvest with the model comparison).
     - The read charge of one column was multiplied by 16, and it held the
       charge of the wordline driver, which one row shares over all 16
       columns.
     - The read deck feeds the wordline drivers through their own source, and
       a row's read charge is 16 columns plus one wordline (0.91 pC at tt
       against 1.42 pC). The model then gave 33.4 pJ.
   * - With STACK_FULL's polarity swapped (the planted fault), the wake deck
       of the model stopped with "timestep too small" on VDDA at slow_cold,
       sample 2, and at the fast corners the row current had no window to
       average, so the bench gave no figure instead of a failing one.
     - With every stack fully on, the 16 row stacks fight the hold clamps and
       hold VDDA near 0.55 V, and the cells flip within 0.5 ns of HOLD
       release.
     - ``rshunt=1e12`` in the wake deck (1 pA/V on every node) and a row
       current window of at least 2 ns after HOLD release. The clean figures
       did not move, and the fault reads 2.2 to 11.4 uA against 0.3 to 2 uA
       at every corner and sample.
   * - The reset test stopped with an error when the sequencer hung, so a
       planted fault in the counter made the whole logic command fail and
       left the bench's failure count unjudged.
     - A hang ended the test with ``$fatal``.
     - The reset test reports a hang as a failure line and ends normally. A
       hang is the logic bench's to judge, which counts 24 failures with the
       counter one bit too narrow.
   * - ``make records`` stopped on its first run with a claimed min-entropy
       of 0.
     - The health-test cutoffs took the weakest cell as the claim, and many
       cells of this source are held by their offset and repeat every
       harvest.
     - The claim is the mean over the cells (0.112 bit at tt). Stuck cells
       then fail their own repetition-count test, which the datasheet
       reports.
   * - The CI run of the model and logic (commit 1ebce50) took 239.8
       core-minutes against a budget of about 200 (150 since).
     - The six harvests on the extracted array took 30.2 to 33.5 minutes each,
       15 % more than in the earlier CI run with a deck 30 ns longer, and the
       model, logic and flow benches added about 10 core-minutes.
     - Open. A harvest that stops 35 ns after SLEEP rises for the discharge
       (1220 ns instead of 1370 ns) was run at tt with both samples and gave
       the same figures, but took 27.5 minutes against 28 minutes, because
       the quiet gated phases take few iterations a step. It was not kept, so
       the harvest still shows the discharge and DONE on transistors. A
       profile then found 39 % of a slow_cold harvest in factoring the matrix
       and 70 % of its timepoints on the 100 ps step limit. KLU and a 200 ps
       limit took that harvest from 34.8 to 14.9 minutes with the same bits,
       errors, flips and latency, and energy within 0.02 % (outside CI, on the
       first drawn array). See the README for the CI run's times.
   * - In the point-symmetric cell, q and qb still floated while HOLD
       clamped VDDC, and a well on VDDA lifted both through the pull-up drain
       junctions during the VDDA ramp.
     - The lift is equal only for equal devices, and the unpowered pair
       amplifies any difference before HOLD falls.
     - The n-well of each row is tied to VDDC at every column boundary, so
       HOLD clamps the well with the rail. The first harvests on the new array
       (slow_cold and tt, seed 1, outside CI) showed the first cell separating
       49 ns and 17 ns after HOLD fell.
   * - The extraction has no junction for the n-well, which now loads VDDC.
       With the kit's n-well to substrate diode on each row (about 40 fF), the
       last decision at slow_cold, seed 1, came 63 ns before STACK_FULL
       against at least 100 ns (harvest outside CI, wake of 45 cycles).
     - The VDDC rise after HOLD release slows by the well's charge.
     - The harvest deck carries the diode on every row's VDDC through the
       flat node names, and the wake is 55 cycles. The same run then gave
       158 ns at slow_cold, seed 2.
   * - The first drawing of the point-symmetric array failed the kit's DRC at
       NW.e (stack ties 0.21 um inside the well), M1.c1 and M1.d (the outer
       substrate tie contacts), M1.b and M2.c1 (vias of the dummy columns'
       bitlines), and the port labels of the bitlines fell on no metal.
     - The stack's tie positions came from the old row, the boundary lines
       started at x = 0 past a tie contact, and the dummy bitline vias sat on
       a 0.16 um line 0.185 um from the next row's wordline line.
     - Ties moved inside the well, the boundary lines start 0.4 um left of the
       array, the dummy bitlines end on the lowest VSS line below the array,
       and the labels sit on their own Metal2 in the top cell. The wordline
       lines became 0.21 um wide so that a via lands on them (cell height 4.30
       to 4.40 um).
   * - The first cut of the balance bench took about 30 core-minutes over the
       three corners against 15.
     - Each of its eight or nine power-ups simulated the VDDA ramp and the
       whole HOLD phase, and the neighbour search ran four power-ups.
     - Each power-up starts from the operating point of the woken array with
       HOLD high, and the neighbour search forces the even columns and reads
       the odd ones in two power-ups. At tt the figures moved by 0.12 mV and
       0.04 mV.
   * - With only a Metal1 shield on VDDC between the columns, the neighbour
       shift read 0.99 mV at fast_hot against 0.3 mV.
     - The pull-up gates and their poly straps of neighbouring cells still
       faced each other across the column boundary.
     - A poly shield on VDDC beside the Metal1 one, which brought it to
       0.44 mV. The rest passes through the gap that the n-well tie leaves in
       the poly shield, and the row stays listed in signoff/pending.
   * - With precharge on through the start and the wake, the largest
       \|q - qb\| at HOLD release was 20.9 to 29.3 mV over the six CI harvests
       of commit 2c14fc8, of the order of the 17 mV rms trip offset.
     - While HOLD clamps the row rails, q and qb float, and the precharged
       bitlines leak into them through access devices of unequal threshold.
     - A bitline clamp of its own, BLCLAMP, from the discharge until release,
       and the first precharge in release. ERASE is not used because it
       raises the wordlines.
   * - Bitlines left floating with precharge off would not have cured it. In
       the review's one-column run with mismatch, the VDDA ramp lifted them
       53 to 71 mV and the split reached 19 mV at fast_hot.
     - The precharge pMOS drain junctions and the sense amplifier's input
       overlaps couple the bitlines to the ramp.
     - The same clamp. Only a clamp holds a bitline at VSS.
   * - With the bitlines clamped, the largest \|q - qb\| at HOLD release was
       still 32.2 mV at tt and 6.0 mV at fast_hot (harvests outside CI, seed 1,
       6.2 mV rms at tt), against at most 2 mV.
     - When VDDA collapses in the discharge, the wordlines fall with it, and
       each access device leaves a different charge on its floating node as it
       turns off, by its own threshold. Nothing ties q to qb afterwards, and the
       nodes leak together over microseconds at tt, so the start keeps it.
     - No full fix. The discharge clamp of STACK_N was made weak (0.15/0.5
       um), so that the level-down stacks keep VSSC on VSS while the nodes
       freeze: with 1 um the split at tt reached 64.5 mV (18.4 mV rms), with
       0.15/0.5 um 20.5 mV (6.9 mV rms), and a VDDA clamp ten times weaker
       changed nothing (58.5 mV), all in the harvest cut at HOLD release by
       hand (tt, seed 1). Three recorded attempts (make hold-split-attempts)
       miss 2 mV, and the row stands in signoff/pending.
   * - The neighbour shift read 0.44 mV at fast_hot against 0.3 mV.
     - Each n-well tie left a gap in the poly shield between the columns,
       through which the pull-up gates of neighbouring cells coupled by
       2.85 aF.
     - A poly ring on VDDC around each tie, joined to the shields, with the
       cell 2.28 um wide. The largest coupling between cells fell to 0 aF and
       the neighbour shift to under 0.001 mV at every corner (CI run of
       commit 2a0e0b6).
   * - The extraction gave a dummy nMOS on VSSC a junction of 18.47 pm2 and a
       dummy pMOS on VDDC one of 10.80 pm2, about 21 fF on each starved VSSC
       rail at fast_hot.
     - The dummy column's straps put both diffusions of one device on one
       rail, and Magic then gives that device the rail's whole diffusion and
       Metal1 as its junction.
     - The straps are gone, the dummy's own pull-up and pull-down hold q and
       qb, and the gates of its qb half sit on VDDC. The largest junction is
       now 0.34 pm2, a row stack finger's own (make pex outside CI on commit
       2a0e0b6), and tests/test_extraction.py fails on any larger one.
   * - The stack drives VDDA - STACK_P and STACK_N moved by 5.7 mV at tt and
       6.9 mV at fast_hot between HOLD's fall and the last decision, against
       at most 5 mV (harvests outside CI, seed 1).
     - HOLD's falling edge and the rising row rails couple into both lines
       through the stacks' gate overlap, and replicas four row stacks wide
       answer too slowly.
     - Replica feeds three and six times larger (12 and 24 uA at tt) and
       about 0.5 pF of MIM from STACK_P to VDDA and from STACK_N to VSS.
       The CI run of commit 2a0e0b6 gave 1.80 to 2.47 mV.
   * - With 1 pF of MIM on each stack line the bias settled in 95 ns (model
       deck) and 107 ns (harvest) at slow_cold against 100 ns (outside CI, seed
       1), and the full-mode current of the model deck read 1.09 uA against
       1 uA.
     - The level-up feed alone slews STACK_P down from its preset at VDDA,
       and the 2 um rail switch charged STACK_N and its decoupling to VDDA
       slowly, so its tail fell inside the window of the full-mode current.
     - 0.5 pF on each line and an 8 um rail switch: 53.8 ns and 0.218 uA at
       worst in the CI run of commit 2a0e0b6.
   * - With the replicas at the former row's current density, the wake row
       current of the model deck read 2.16 uA at fast_hot, sample 1, against
       0.3 to 2 uA (first CI run of this landing, on commit 5abbd40).
     - The former figure of 0.357 to 1.73 uA was measured while HOLD's kick
       still pulled the drives down; with the drives held, the row passes its
       full share of the feed.
     - The replicas are 17.5 and 35 row stacks wide at the same feeds, so a
       row passes 0.69 of its share: 0.312 to 1.93 uA in the CI run of
       commit 2a0e0b6.
   * - The balance bench's operating point failed at slow_cold ("timestep too
       small" at the first timepoint) once its bitlines were clamped, in one
       of its power-ups (outside CI).
     - With the bitlines at VSS and HOLD high, q and qb have almost no
       conductance to any node at slow_cold, and the matrix became singular.
     - rshunt=1e12 in the balance deck, about 1 pA against the decision's tens
       of nA.
   * - Letting STACK_N follow its replica through the preset, instead of
       holding it at VDDA, left 69.6 mV between q and qb at HOLD release at
       tt (harvest outside CI, seed 1).
     - Not separated from the stronger STACK_N discharge clamp tried at the
       same time, which was the larger cause (next row above).
     - The preset of STACK_N was kept.
   * - All 16 cells of a row seemed to decide within 2 ps of each other, when
       the row's rails charged.
     - A decision was timed against the row's swing at STACK_FULL, which the
       rising rail reaches only after every cell has separated.
     - A cell has decided at the first time \|q - qb\| reaches 0.9 of its own
       row's VDDC - VSSC at that moment (the last upward crossing before
       STACK_FULL). Decisions in a row now spread about as widely as their
       separations (43.5 to 46.1 against 45.5 to 47.1 ns at tt in the CI run
       of commit 2a0e0b6).
   * - The sense amplifier held its last decision: a nominal amplifier whose Q
       was low needed BL 60 mV above BLB before Q rose (staircase of
       benches/sense_amp.sp at tt, outside CI, commit 2e9f330 before the fix).
     - The NAND latch hung directly on the StrongARM outputs. The output on
       the side of the held state drove a gate with a formed channel, and the
       other a gate with none, so the held state loaded one output more.
     - An inverter on each output feeds a NOR latch, so both outputs see the
       same load whatever the latch holds. The nominal amplifier then reads
       2 mV of either sign correctly.
   * - The access sweep took 100 mV of bitline split as enough for the sense
       amplifier, as 6.5 sigma of its input pair's offset.
     - The input pair is not the whole offset. The mismatch run of 32
       amplifiers in benches/sense_amp.sp gives 35.1 to 46.4 mV of sigma over
       the corners and two samples (make sense-offset on commit 2e9f330), most
       of it from the regenerating pairs at a common mode near VDDA.
     - The read is judged against five measured sigmas, 232 mV (own rows
       read_split of both configurations).
   * - A sense enable fired from WL_EN with the replica bypassed still read
       the one-column bench without error (split 271 mV at tt), because that
       bench drives the wordline selects directly.
     - In the macro WL_EN reaches the wordline through the row decoder, 280 to
       450 ps, so such an enable fires before the wordline.
     - array_read drives WL_EN through the row decoder, as the macro does. The
       planted bypass then latched 16 wrong bits at tt and slow_cold with the
       former latch, and at least one at every corner and sample of the CI
       run of commit daf7855 with the isolated one.
   * - With the replica bypassed, array_read gave no figure at all: the read
       that latched the wrong bit never moved Q, so the measures timed on Q
       found no edge (CI run of commit daf7855).
     - The bench timed wordline to data on Q, which a wrong read leaves still.
     - array_read times the amplifier's decision, when either output falls,
       so every figure stands whatever the amplifier decides (15 to 16 wrong
       bits in each run under the fault in the CI run of commit 303da98).
   * - The wake transient of the entropy bench stopped at slow_cold in two
       variants of the recorded attempts (outside CI): the 0.3 uA row found no
       operating point, and with rshunt=1e12 the present design stopped with
       'timestep too small' in the n-well diode.
     - The cell nodes float while HOLD is high, and the kit's n-well diode is
       stiff at slow_cold.
     - rshunt=1e13 (about 0.1 pA) runs both. The 0.3 uA variant still ends
       with a cell that does not decide within the window, so the attempt
       records stand as made with the settled rails (signoff/pending).
   * - The model's energy read 27 % high at tt (74.6 against 58.5 pJ, CI run
       of commit 2a0e0b6).
     - VDDA's charge was integrated until VDDA reached 99 % of VDD, which the
       loaded header never reaches, so the feeds of the whole wake were
       counted twice, and rows were billed their starting current for 400 ns.
     - The ramp's charge less the feeds and rows, up to PRESET's fall, with
       the hold-clamp current, one rail charge per row, the feeds in preset
       and the lines' charge at STACK_FULL (2.64 % at worst in the CI run of
       commit daf7855).
   * - The model decided about ten times too early and had no VDDC rise.
     - The wake deck's rail was 10 fF with no n-well diode, dummies or
       wiring.
     - The rows' real loads in the deck, 15 loaded rows beside the deciding
       one, and a rail delay and regeneration time fitted to 16 planted
       offsets (model_median_decision 4.50 % at worst, same run).
   * - The model's bias settling at slow_cold missed the harvest by 16.6 % on
       sample 1 (outside CI, on the records of the CI run of commit 2a0e0b6).
     - A block deck draws the mismatch of the 2 um series switch differently
       from the harvest at the same seed.
     - The decks bias on nominal devices and give the corner's expected value
       (11.2 % at worst in the CI run of commit daf7855).
   * - The model's wordline to data read 19.6 % short at slow_cold (first CI
       run of this landing, commit 0367271).
     - The one-column read deck had an ideal VDDA, while the macro's VDDA
       sags by about 90 mV as 16 columns read together, and the sense enable
       drove one amplifier instead of 16.
     - VDDA through the header and its decap with the other 15 columns'
       current drawn from it, and 15 more amplifiers on the sense enable
       (12.3 % at worst in the CI run of commit daf7855).
   * - A new mismatch sample moved the last decision at slow_cold to 98.0 ns
       before release (outside CI, on the merged tree).
     - 55 wake cycles left 6.6 ns of margin in the sample drawn before.
     - 57 wake cycles (118.0 ns at worst in the CI run of commit daf7855).
   * - The STACK_FULL polarity fault was no longer caught: under it the
       model bench stopped at its ramp deck and gave no figure, and its row
       current row misses at fast_hot without the fault (first CI run of
       this landing, commit 0367271).
     - The ramp deck, added so that the model carries VDDA's real loads,
       cannot find VDDA at 95 % when the stacks are on through the wake.
     - The wake deck's currents run as a stack bench of their own, whose
       full-mode current reads about 31 uA under the fault against 1 uA.
   * - The flow stopped with warnings once the sequencer had its read-mode
       ports (first CI run of this landing, commit 0367271).
     - The SDC constrained neither test_clocked_sae nor sae_clocked.
     - Both are constrained like the other ports (flow_slack_slow 0.297 ns in
       the CI run of commit daf7855).
   * - make harvest, typ and corners exited 0 when the post script failed.
     - The recipes piped the post into grep, and make took grep's status.
     - Recipes run in bash with pipefail (tests/test_make.py plants a failing
       post and expects make to fail).
   * - A harvest run outside CI could never compare the model.
     - benches/run_deck.py appended the extraction to the deck and wrote no
       ``.include cells.spice`` line, so the post found no model lines.
     - run.sp and cells.spice are written as sign-off writes them.
   * - The adaptive-proportion cutoff could exceed its window.
     - Claims under 20/1024 bit gave a cutoff of W + 1, which never fails.
     - apt_cutoff raises there.
   * - The noise-sensitive cell was judged at rails where it does not decide.
     - The entropy bench took the settled wake rails (0.80 to 1.00 V of VDDC),
       while the cells decide as VDDC rises (0.43 to 0.78 V), which moved the
       ratio by up to 4.6 % (make entropy-decision on commit 88d3f4c).
     - A wake transient of the array finds each corner's decision rails, and
       the same 256 half pairs are judged there. A first comparison with a
       second set of halves mixed a different mismatch draw into the rails'
       effect.
   * - The crossings page was not valid reStructuredText, and make harvest,
       make flow and CI rewrote the committed pictures.
     - Fixed column widths narrower than the figure names, and pictures
       written inside make layout and flow/run_flow.py.
     - Column widths from the content, and one make datasheet target that
       takes the name of the run it plots.
