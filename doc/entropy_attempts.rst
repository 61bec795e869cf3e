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

Attempt 1 uses the cells of ``circuits/`` as they stand. Each run was made from
the project root by the command below, with CORNER and SEED as in the table.

.. code-block:: sh

   python3 benches/entropy.py --corner CORNER --seed SEED --out build/entropy/CORNER_SEED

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
over the noise-sensitive half). The proposed sizes are held in copies under
``build/entropy/attempt2/``, and ``circuits/`` is unchanged. They are listed
in the following table (W / L in um).

==========  ===========  ===========  ===========  ===============
Half        Pull-down    Pull-up      Access       Pull-down/access
==========  ===========  ===========  ===========  ===============
ns_half     0.30 / 0.26  0.15 / 0.26  0.15 / 0.20  1.54
plain_half  0.47 / 0.26  0.24 / 0.26  0.24 / 0.20  1.51
==========  ===========  ===========  ===========  ===============

Each run was made from the project root by the command below.

.. code-block:: sh

   python3 benches/entropy.py --corner CORNER --seed SEED --out build/entropy/attempt2/CORNER_SEED --netlist build/entropy/attempt2/cells.spice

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

5. Status
---------

Two attempts are recorded and both miss the entropy ratio. A third attempt has
not been made. It would have to change what section 3 names as the limit,
either the wake bias (rails much closer together than 0.75 V) or an estimate
that accounts for the regeneration time.
