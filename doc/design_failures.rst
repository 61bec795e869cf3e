=====================================
Entropy array design failures and fixes
=====================================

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
       capacitance (benches/decoder.sp at tt, run by hand with the kit header).
   * - An erase with powered cells left a bitline at 472 mV in the column
       bench (benches/read_column.sp at tt, run by hand).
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
       change, still above the 1 mV budget, with no cell repeating its forced
       state. Open.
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
       doc/entropy_attempts.rst.
