Entropy Estimate of the Cell Arrays
===================================

1. Estimate
-----------

The noise-sensitive cell is meant to power up with a stronger dependence on
noise than a plain 6T cell of the same area, because its row stacks starve its
rails while it decides ("Enhancing Noise Sensitivity of Embedded SRAMs for
Robust True Random Number Generation in SoCs", Section III.A). ngspice devices
are silent in transient, so the min-entropy per bit is an estimate built from
fixed-seed mismatch and small-signal noise. Every figure on this page is such
an estimate.

The testbench (``benches/entropy.py``) builds one mismatch sample of 16 by 16
noise-sensitive cells with their row stacks at the settled wake bias of
stack_bias, and 16 by 16 plain cells. Each half is self-biased (input tied to
output). The offset of a cell is V(out_left) - V(out_right) at the operating
point, and the noise is the rms of v(out_left, out_right) of the centre cell
(row 8, column 8), integrated from 1 MHz to 100 GHz. A one is Q high, with
probability p = Phi(offset / noise). The per-bit min-entropy -log2 max(p, 1 - p)
is averaged over a Gaussian fitted to the 256 offsets.

The figures and records of this page were made with the noise-sensitive cells
at the settled wake rails. The bench now judges them at their decision rails,
the median VDDC and VSSC at which the cells of a wake transient decide (0.43 to
0.78 V of VDDC against 0.80 to 1.00 V settled in the CI run of commit daf7855),
which moves the ratio by up to 4.6 % (doc/attempts/entropy_decision_rails.txt,
``make entropy-decision`` on commit 88d3f4c). Rerun that way, ``make
entropy-attempts`` stops at the 0.3 uA row of the third attempt at slow_cold,
where a cell does not decide within the window of the wake transient, so the
records stand as made on commit c03acd7.

The plain cell is judged at its decision supply. A power-up transient of the
plain array through sleep_header gives, for every cell, the VDDA at which
\|Q - QB\| exceeds VDDA / 2 for good, and the median of these is the decision
supply. The last upward crossing is taken because nanovolt differences exceed
VDDA / 2 while VDDA is still near zero. The plain offsets and noise are then
taken again at that supply. Bitlines of the plain cells sit on their own supply
(VDDA in the transient), wordlines are low.

The figures are printed as ``name = value``. The main ones are listed in the
following table.

==========================  ====  ================================================
Figure                      Unit  Meaning
==========================  ====  ================================================
ratio                             min_entropy_bits over plain_bits
min_entropy_bits            bit   noise-sensitive cell at the wake bias
plain_bits                  bit   plain cell at its decision supply
plain_decision_v            V     median decision supply of the plain array
plain_full_rail_bits        bit   plain cell at full rail (extra)
ratio_full_rail                   min_entropy_bits over plain_full_rail_bits
ratio_stacks_full                 stacks fully on (STACK_FULL = 1) over plain_bits
vddc_v, vssc_v              V     settled rails of row 8
row_current_ua              uA    stack current of row 8
==========================  ====  ================================================

2. Attempt 1, Present Sizes
---------------------------

Attempt 1 uses the cells of ``circuits/`` as they stand. Each run is the entropy
bench at one corner and seed, as the command below runs it, with CORNER and SEED
as in the table.

.. code-block:: sh

   make entropy CORNER=CORNER SEED=SEED

The figures of attempt 1 are given in the following table (offsets in mV,
noise in uV, supplies in V).

=========  ====  =====  ======  ======  ========  =======  ========  =======  ======  =====  =====  =======
Corner     Seed  Ratio  NS bit  Plain   NS sigma  NS       Plain     Plain    Dec.    VDDC   VSSC   Row uA
                                bit     offset    noise    sigma     noise    supply 
=========  ====  =====  ======  ======  ========  =======  ========  =======  ======  =====  =====  =======
tt         1     1.066  0.1066  0.1001  16.85     3319     12.59     2318     0.773   0.949  0.197  0.740
tt         2     1.042  0.1064  0.1021  16.96     3326     12.34     2317     0.772   0.997  0.242  0.744
slow_cold  1     1.050  0.0986  0.0939  17.16     3121     12.67     2186     0.862   1.008  0.125  0.303
fast_hot   1     1.073  0.1169  0.1090  16.93     3665     12.72     2556     0.635   0.830  0.240  1.869
=========  ====  =====  ======  ======  ========  =======  ========  =======  ======  =====  =====  =======

The extra figures of the same runs are given in the following table.

=========  ====  =================  ===============  =================
Corner     Seed  Plain full rail    ratio_full_rail  ratio_stacks_full
=========  ====  =================  ===============  =================
tt         1     0.0945             1.128            0.986
tt         2     0.0976             1.090            0.949
slow_cold  1     0.0939             1.050            1.053
fast_hot   1     0.0946             1.236            0.909
=========  ====  =================  ===============  =================

The entropy ratio of at least 2 is missed at every corner and seed. The
stretch figure of 0.08 bit for the noise-sensitive cell is met.

3. What Limits the Ratio
------------------------

Where the offset spread is much wider than the noise, the estimate is close to
proportional to noise over offset sigma. Both scale with device area in the
same way: the offset through mismatch as one over the root of the gate area,
the integrated noise as one over the root of the node capacitance. An
equal-area plain cell therefore has nearly the same noise-to-offset ratio as
the noise-sensitive cell. This is seen in attempt 1 at tt, seed 1, where the
plain cell has 0.75 of the offset sigma and 0.70 of the noise.

The wake bias gives no further gain. At tt the row rails settle to 0.95 V and
0.20 V, so the cell runs on 0.75 V, which is about the plain cell's decision
supply of 0.77 V. The row current is 0.74 uA at tt and 0.30 uA at slow_cold,
below the intended 1 to 2 uA, while at fast_hot it is 1.87 uA. Noise
integrated to 100 GHz is dominated by the output node capacitance and changes
little with the bias.

The estimate has no term for the regeneration time of the cell. A slower
decision on starved rails, which is the mechanism of the cited section, is
therefore not credited by an operating point and a .noise run.

4. Attempt 2, Longer Devices
----------------------------

Attempt 2 doubles the length of the inverter pair and grows the access
length, so that the pull-down over access ratio stays at least 1.5 on full
rails. The plain cell takes the same lengths, with widths rescaled by the gate
area of ns_cell plus a sixteenth of the unchanged row stacks (a factor of 1.57
over the noise-sensitive half). The proposed halves are kept as sources in
``circuits/attempts/``, and the cells of ``circuits/`` are unchanged. Their
sizes are listed in the following table (W / L in um).

==========  ===========  ===========  ===========  ===============
Half        Pull-down    Pull-up      Access       Pull-down/access
==========  ===========  ===========  ===========  ===============
ns_half     0.30 / 0.26  0.15 / 0.26  0.15 / 0.20  1.54
plain_half  0.47 / 0.26  0.24 / 0.26  0.24 / 0.20  1.51
==========  ===========  ===========  ===========  ===============

Each run is the entropy bench with these halves swapped in, as
``make entropy-attempts`` runs it (scripts/entropy_attempts.py).

The figures of attempt 2 are given in the following table (offsets in mV,
noise in uV, supplies in V).

=========  ====  =====  ======  ======  ========  =======  ========  =======  ======  =====  =====  =======
Corner     Seed  Ratio  NS bit  Plain   NS sigma  NS       Plain     Plain    Dec.    VDDC   VSSC   Row uA
                                bit     offset    noise    sigma     noise    supply 
=========  ====  =====  ======  ======  ========  =======  ========  =======  ======  =====  =====  =======
tt         1     1.031  0.1358  0.1317  12.42     3140     10.68     2604     0.728   0.898  0.218  0.781
tt         2     1.029  0.1385  0.1345  12.35     3178     10.43     2598     0.727   0.947  0.267  0.788
slow_cold  1     1.004  0.1275  0.1270  12.44     2948     10.47     2460     0.786   0.952  0.170  0.345
fast_hot   1     1.066  0.1510  0.1416  12.45     3513     10.78     2833     0.613   0.793  0.254  1.924
=========  ====  =====  ======  ======  ========  =======  ========  =======  ======  =====  =====  =======

Longer devices raise both cells' min-entropy by about 30 percent, and the ratio
stays near 1. The ratio of at least 2 is missed at every corner and seed of
attempt 2, as argued in section 3.

5. Attempt 3, Lower Wake Current
--------------------------------

Attempt 3 keeps the cells of ``circuits/`` and lowers the wake row current,
and with it the rail width, through the replica feed of stack_bias. Both rhigh
feed resistors are lengthened at w = 0.5 um, and the replicas stay four row
stacks wide. A narrower replica would raise the row current at the same feed.
A wider one would lower it only by adding gate area and capacitance to the bias
lines, so the feed length is the lever used. ``make entropy-attempts`` writes
one stack_bias variant per point from ``circuits/stack_bias.spice``, each with a
cells file that takes every other cell from ``circuits/``.

The feed lengths were found on one self-biased row at the wake bias, tt, seed 1,
with a calibration deck that is not kept in the repository, so the table below
cannot be rerun from it. Settling is the time from VDDA at 95 % until both lines
stay within 5 mV of their final value, with 16 row stacks on the lines, HOLD
high and PRESET released 30 ns after VDDA, so it includes the 30 ns of PRESET
(a settling deck of the same kind, tt, seed 1). The feed is the replica current estimated from the
line voltage and the nominal resistance. The resistor area is the body of the
two resistors, to which the spacing of the folds adds. The points and their costs are given in
the following table.

=========  =======  ======  =======  ==========  ========
Point      rhigh l  R       Feed     Body area   Settling
           (um)     (MOhm)  (uA)     (um2)       (ns)
=========  =======  ======  =======  ==========  ========
present    73       0.22    4.2      73          40.0
row_1u     54       0.16    5.5      54          38.8
row_0u3    215      0.64    1.5      215         50.6
row_0u1    750      2.2     0.45     750         94.4
row_0u03   2900     8.6     0.12     2900        291.4
=========  =======  ======  =======  ==========  ========

The settling tail grows about as C n kT/q / I, because it is set by the
replica diodes in weak inversion. The 0.03 uA point misses the 100 ns allowed
by the harvest, and the 0.1 uA point meets it by 6 ns.

The table was made with replicas four row stacks wide. The replicas are now
17.5 row stacks wide on the level-down side and 35 on the level-up side, fed
three and six times as much, so that the stack drives hold while the cells
decide. ``make entropy-attempts`` sets the level-down feed to 22.9, 76.2, 229
and 762 um for the four points and the level-up feed to half of that. These
lengths were scaled from the feed of 24.33 um with replicas 15 and 30 row stacks
wide, where the model deck's row current was 0.94 uA at tt, so with the present
replicas each point runs at about 0.89 of the current its name gives. The
records give the row current of the entropy bench that each point reached.

Each point is the entropy bench at tt, seed 1, with that point's stack_bias
swapped in, as ``make entropy-attempts`` runs it.

The sweep at tt, seed 1, is given in the following table (supplies in V,
offsets in mV, noise in uV). The present bias is the run of attempt 1.

=========  ======  =====  =====  =====  =====  ======  ======  ========  =======
Point      Row uA  VDDC   VSSC   Width  Ratio  NS bit  Plain   NS sigma  NS
                                                       bit     offset    noise
=========  ======  =====  =====  =====  =====  ======  ======  ========  =======
present    0.740   0.949  0.197  0.752  1.066  0.1066  0.1001  16.85     3319
row_1u     0.959   0.962  0.194  0.768  1.065  0.1066  0.1001  16.88     3322
row_0u3    0.290   0.900  0.205  0.696  1.066  0.1067  0.1001  16.78     3305
row_0u1    0.097   0.841  0.210  0.631  1.059  0.1060  0.1001  16.71     3270
row_0u03   0.029   0.773  0.212  0.561  1.028  0.1029  0.1001  16.66     3164
=========  ======  =====  =====  =====  =====  ======  ======  ========  =======

Over 1.5 decades of row current the rails narrow from 0.77 V to 0.56 V, the
offset sigma stays between 16.66 mV and 16.88 mV, and the noise falls by 5 %.
The ratio is flat down to 0.3 uA and then falls. row_0u3 is the best point by
0.001, which is well inside the spread between seeds, and it is level with the
present bias.

row_0u3 was then run at the other corners and at seed 2, with the same command
and CORNER and SEED in place of tt and 1. Its figures are given in the
following table (offsets in mV, noise in uV, supplies in V).

=========  ====  =====  ======  ======  ========  =======  ========  =======  ======  =====  =====  =======
Corner     Seed  Ratio  NS bit  Plain   NS sigma  NS       Plain     Plain    Dec.    VDDC   VSSC   Row uA
                                bit     offset    noise    sigma     noise    supply
=========  ====  =====  ======  ======  ========  =======  ========  =======  ======  =====  =====  =======
tt         1     1.066  0.1067  0.1001  16.78     3305     12.59     2318     0.773   0.900  0.205  0.290
tt         2     1.044  0.1066  0.1021  16.87     3315     12.34     2317     0.772   0.950  0.250  0.294
slow_cold  1     1.043  0.0980  0.0939  17.15     3099     12.67     2186     0.862   0.985  0.149  0.123
fast_hot   1     1.081  0.1179  0.1090  16.75     3656     12.72     2556     0.635   0.764  0.242  0.735
=========  ====  =====  ======  ======  ========  =======  ========  =======  ======  =====  =====  =======

The entropy ratio of at least 2 is missed by every point of the sweep and by
row_0u3 at every corner and seed. The worst figure of row_0u3 is 1.043 at
slow_cold, seed 1.

5.1 Decision Time of a Starved Row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One row of 16 ns_cell with its row_stack was simulated on the row_0u3 bias at
tt, seed 1, with a one-row deck that is not kept in the repository. Fifteen bare row
stacks stand in for the gate load of the other rows. VDDA steps up at 1 ns,
PRESET falls at 31 ns and HOLD at 150 ns. The bitlines sit on VDDA and the
wordline is low. The run uses method=gear, reltol=1e-4 and a maximum step of
0.25 ns over 800 ns. A cell counts as decided from the last time \|Q - QB\|
rises through 0.9 of the rail. The results are given in the following table,
with times counted from HOLD release.

================================================  ================
Figure                                            Value
================================================  ================
STACK_P, STACK_N at HOLD release                  0.879 V, 0.265 V
First cell past 0.9 of the rail at that instant   44.4 ns
Last cell past 0.9 of the rail at that instant    92.5 ns
Last cell past 0.9 of the final rail (1.08 V)     142.0 ns
VDDC, VSSC at 800 ns                              1.200 V, 0.000 V
================================================  ================

Every cell of the row is decided 142 ns after HOLD release, well inside the
650 ns before the stacks are released. The last figure is set by the VDDC ramp
and is the same for every cell. Once a cell has decided it draws only leakage,
so both stacks leave saturation and the rails return to VDDA and VSS. The
starved rails of the operating point (0.90 V and 0.21 V) therefore exist only
while the cells are near their trip points. The transient was not run at
slow_cold, where the row current is 0.12 uA. Scaled by the current, the ramp
there would take about 340 ns, which is an estimate and not a simulation.

6. Closing Analysis
-------------------

Attempt 3 confirms section 3. Where the offset spread is much wider than the
noise, the estimate is close to proportional to noise over offset sigma. At tt,
seed 1, this quotient is 197 for row_0u3 and 184 for the plain cell at its
decision supply, a factor of 1.07. A ratio of 2 needs a factor of about 2,
that is noise near 6.2 mV at the present offset, or an offset sigma near
9.0 mV at the present noise. Starving the rails moves neither.

The offset of a self-biased half is its trip point, a weighted mean of the
threshold shifts of its two devices. In weak inversion the weights follow the
slope factors, and current-factor mismatch enters only through n kT/q times
its relative spread, so the offset stays near the threshold mismatch at any
current. The sweep holds it between 16.66 mV and 16.88 mV.

The noise of a self-biased half is that of a single-pole node, kT/C times a
factor near one (about n/2 in weak inversion, about gamma in strong
inversion), independent of the current. Integrated from 1 kHz it is 3331 uV
at 0.3 uA and 3322 uV at 0.03 uA, while from 1 MHz it is 3297 uV and 3177 uV
(tt, seed 1, one self-biased row, with the calibration deck of section 5). At about 1 nA per half the pole falls below
10 MHz, and the noise below the fixed 1 MHz start of the integration is lost
from the figure. A lower current therefore lowers the estimate, which is why the
ratio falls at 0.03 uA.

The plain cell is judged at its own decision supply of 0.77 V, so narrow rails
are already credited to it. The rails of the noise-sensitive cell would have to
be narrower than that supply to give it a regime the plain cell does not also
get, and at 0.03 uA they are 0.56 V wide without a change in noise over offset.

The method credits the DC offset and the noise of a settled node. It has no
term for the time a cell spends near its trip point while the rails ramp,
which section 5.1 puts at 44 ns to 92 ns after HOLD release for the starved
row. Whether that
slower decision lets noise decide more cells cannot be shown here, because
ngspice devices are silent in transient.

7. Status
---------

Three attempts are recorded and all three miss the entropy ratio of 2.
Attempt 3 reaches 1.066 at tt, seed 1, and 1.043 at its worst corner
(slow_cold, seed 1). No change to stack_bias is proposed. The row_0u3 feed
triples the resistor body and slows the settling from 40.0 ns to 50.6 ns for no
gain, and lower currents cost more area and settling while lowering the
estimate. The ratio can be met only by a cell whose noise over offset differs
from that of the plain cell by a factor of 2, for which the rail width is no
lever, or by an estimate that credits the dynamics of the decision, which
changes the fixed method rather than the circuit.

8. Rerunning the Attempts
-------------------------

The cells of attempt 2 are kept as sources in ``circuits/attempts/``
(ns_half_long.spice and plain_half_long.spice), and the feed variants of
attempt 3 are written at run time from ``circuits/stack_bias.spice`` by
``scripts/entropy_attempts.py``. ``make entropy-attempts`` reruns all three,
prints their tables and writes one record per attempt to ``doc/attempts/``
(entropy_ratio_attempt_1.txt to entropy_ratio_attempt_3.txt, generated and
committed with the script). The record files are the form in which the
sign-off reads an out-of-reach entry: one file per attempt.

The last rerun (``make entropy-attempts``, outside CI on commit a3612cb, which
leaves the cells and bias of commit 2a0e0b6 unchanged) was made with the point-symmetric
bit cell at 2.28 um width, whose n-well is tied to VDDC, with plain_half widened
to 3.18 times ns_half's widths for equal area, and with the stack bias of the
present tree (replicas 17.5 and 35 row stacks wide, fed 12 and 24 uA at tt). It
gave the ratios in the following table. The tables of sections 2, 4 and 5 come
from earlier runs, with the body of the pull-ups on VDDA and the plain cell at
2.1 times.

=========  ================================  =========  =========
Attempt    Runs                              Worst      Best
=========  ================================  =========  =========
1          tt (seeds 1, 2), slow_cold,       1.028      1.118
           fast_hot
2          same                              0.992      1.063
3          four feeds at tt, row_0u3 at      1.018      1.117
           every corner
=========  ================================  =========  =========

Over every run of the three attempts the ratio lies between 0.992 and 1.118
against the limit of 2.
