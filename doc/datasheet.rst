notchmargin_entropy_array Datasheet
===================================

1. Description
--------------

notchmargin_entropy_array is an entropy-source macro for IHP SG13G2. Its 16 by
16 array of noise-sensitive 6T SRAM cells is power-gated until the root of trust
requests bits. A request powers the array through a thick-oxide sleep header,
lets every cell decide on starved row rails, drives the rails fully on, reads the
256 start-up bits row by row through 16 StrongARM sense amplifiers, erases the
cells and gates the array off again. The harvest sequencer is synthesisable
SystemVerilog on the always-on supply.

Features:

- 256 raw start-up bits per harvest, shifted out as 16 words of 16 bits
- estimated min-entropy of 0.0934 to 0.1249 bit per cell over every corner and
  sample (schematic cells at their decision rails), with a drawn-cell lower
  bound of 0.0934 to 0.1249 bit
- self-timed sense enable from a replica read path: 1.69 ns at most from
  wordline to latched data, with a clocked half-cycle mode kept for test
- 967.3 ns at most from enable to the last latched bit at 100 MHz
- 71.5 pJ at most per harvest at tt and 1.2 V, 13.7 nA gated standby at fast_hot
- erase before every gate-off, so no harvest sees the bits of the one before
- drawn cell array (Magic, kit device generators), DRC clean and LVS matched
- real-number SystemVerilog model with parameters from block simulations

The figures of this list come from the CI run of commit daf7855 and are given
with their levels in section 6. Every entropy figure is an estimate from
fixed-seed mismatch and ``.noise`` (section 7).

2. Block Diagram
----------------

The macro and its sequencer are shown below. Every analog block sits behind the
header on the gated supply VDDA, so standby is the leakage of the header, its
always-on driver and the always-on clamps.

.. code-block:: text

    VDD (always on) --+----------------------- harvest_sequencer --- DOUT[15:0] DVALID DONE BUSY
                      |                          ^ CLK RST_N REQ  | SLEEP HOLD PRESET STACK_FULL
       sleep_header (hv pMOS, decap, clamps)     | Q[15:0]        | ERASE BLCLAMP PRE_N ADDR[3:0] WL_EN SAE SAE_CLOCKED
                      | VDDA (gated)             |                v
      stack_bias -- STACK_P, STACK_N ------> array_core: 16 rows x (16 ns_cell + row_stack)
      row_decoder -> wl_driver -> WL[15:0] ->      | BL[15:0] BLB[15:0]
      sae_timer (replica read path, or SAE when SAE_CLOCKED) -> sense enable
                        precharge + bitline clamps (x16) -> sense_amp (x16) -> Q[15:0] (q_clamp)

Each cell's cross-coupled pair takes its pull-up source from the row rail
VDDC[r] and its pull-down source from VSSC[r]. One level-up sg13_lv_pmos
(4/0.13 um) and one level-down sg13_lv_nmos (16/0.13 um) per row feed those
rails. During the wake the stack gates sit at a replica bias, so each row passes
0.3 to 2 uA and its cells decide across narrowed rails (section 6).

3. Pins
-------

The pins of the macro with its sequencer are listed in the following table.

==========  =========  ==============================================================
Pin         Direction  Function
==========  =========  ==============================================================
CLK         in         100 MHz clock
RST_N       in         asynchronous reset, active low
REQ         in         harvest request, synchronised inside; a rising edge starts a harvest
BUSY        out        high from the accepted request until the array is discharged
DOUT[15:0]  out        one row of start-up bits, row 0 first, bit c from column c
DVALID      out        DOUT holds a new row in this cycle
DONE        out        one-cycle pulse once the array is gated off and discharged
TEST_SAE    in         1 selects the clocked sense enable (test), read while idle
VDD, VSS    supply     always-on supply and ground (section 4)
==========  =========  ==============================================================

The analog macro entropy_array takes SLEEP, HOLD, PRESET, STACK_FULL, ERASE,
BLCLAMP, PRE_N, A[3:0], WL_EN, SAE and SAE_CLOCKED from the sequencer, all on
the always-on supply, and returns Q[15:0]. TEST_SAE is the sequencer's input
test_clocked_sae. An always-on nMOS on each Q, gated by SLEEP, holds
Q at VSS while VDDA is off, and the sequencer also masks Q with SLEEP. A request
that arrives while BUSY is high is ignored, and REQ must fall and rise again to
start another harvest. A REQ that rises in the last two cycles of a discharge
leaves the synchroniser after BUSY has fallen and starts a harvest.

4. Operating Conditions
-----------------------

The macro is specified over the conditions in the following table.

=================  =====  =====  =====  ====
Parameter          Min    Typ    Max    Unit
=================  =====  =====  =====  ====
Supply VDD         1.08   1.20   1.32   V
Temperature        0      27     85     C
Clock CLK                 100           MHz
=================  =====  =====  =====  ====

Every figure of this datasheet is simulated at the corners in the following
table, with mismatch samples 1 and 2 where the row names samples.

=========  =======  =======  =====  ========================
Corner     Process  VDD (V)  T (C)  Resistors and capacitors
=========  =======  =======  =====  ========================
tt         tt       1.20     27     typ
slow_cold  ss       1.08     0      wcs
fast_hot   ff       1.32     85     bcs
=========  =======  =======  =====  ========================

Each block's shortest bench is also run once at the crossings of these ranges
(Block Benches at the Corner Crossings).

5. Harvest Sequence and Timing
------------------------------

5.1 Phases
~~~~~~~~~~

A harvest at 100 MHz runs through the phases in the following table. The cycle
counts are parameters of rtl/harvest_sequencer.sv.

===================  ======  ===============================================================
Phase                Cycles  State
===================  ======  ===============================================================
synchroniser         3       REQ sampled by two flops, rising edge accepted
start                3       SLEEP low, PRESET high (level-up stacks off), HOLD high, BLCLAMP high
wake                 57      weak bias, wordlines off, HOLD high for the first 15 cycles, BLCLAMP high
release              4       STACK_FULL high; BLCLAMP falls after one cycle, first precharge from the third
read                 32      two cycles a row (section 5.2), DOUT with DVALID
erase preparation    1       stacks off, precharge off
erase                4       HOLD, ERASE, BLCLAMP high: every cell node pulled to VSS through its access devices
discharge            16      SLEEP high with ERASE, BLCLAMP and HOLD still high; DONE pulses at the end
===================  ======  ===============================================================

A reset enters the same erase and discharge, with BUSY high, before any request
is accepted.

BLCLAMP holds every bitline at VSS from the discharge until release. While HOLD
clamps the row rails, q and qb float, and a bitline above VSS would leak into
them through access devices of unequal threshold and set the cell's start.
Precharge first runs in release, after the cells have decided, because charging
32 bitlines dips VDDA.

The harvest of the tt run, sample 1, is shown below (VDDA, the stack lines, the
rails of row 3, one cell of row 3, its wordline and Q0). Time counts from REQ,
and the pulse before it is the reset erase. The cells of row 3 separate once
HOLD falls, the rails go to VDDA and VSS at STACK_FULL, and the read of row 3
moves Q0. While HOLD clamps the rails, the n-well of the row is clamped with
them and the bitlines sit at VSS, so neither the VDDA ramp nor the bitlines move
q and qb apart. They start apart by the charge that each access device left on
its floating node when the wordlines fell with VDDA in the previous discharge,
in proportion to its own threshold (section 6, against a project limit of 2 mV
that stays open). While the macro is gated, VSSC floats at about -0.1 V after
the collapse of VDDA, which is below the forward conduction of the n+ junctions.

.. image:: harvest_waveform.png

5.2 Read Modes
~~~~~~~~~~~~~~

A row read takes two cycles in either mode. WL_EN and PRE_N rise at the first
rising edge with ADDR settled, and both fall with SAE at the second rising edge,
where the sequencer captures Q. ADDR moves half a cycle after WL_EN falls, so
decoder skew never pulses a second wordline. The modes differ in what fires SAE,
as listed in the following table. The mode is selected by TEST_SAE, which the
sequencer takes into SAE_CLOCKED only while idle, so a harvest never changes
mode.

==========  =====================================================  ================================
Mode        SAE rises                                              Use
==========  =====================================================  ================================
self-timed  from a replica of the read path, after the wordline    product mode, judged by sign-off
clocked     at the falling clock edge, half a cycle after WL_EN    test
==========  =====================================================  ================================

In the clocked mode, wordline to latched data is half a clock cycle plus the
sense amplifier, so it measures the clock rather than the read path. The read
path itself is much faster. ``make access`` finds the shortest wordline-to-SAE
delay that reads a one and a zero with at least 100 mV of bitline split on the
one-column read bench (schematic column with estimated loads, mismatch samples 1
and 2, run before the array was redrawn): 84 ps at tt, 146 ps at slow_cold and
52 ps at fast_hot. The read timing of both modes is given in section 6.2.

6. Electrical Characteristics
-----------------------------

6.1 Harvest
~~~~~~~~~~~

The figures of this section come from the CI run of commit daf7855 (``.ci/run``
on a clean clone, ``signoff run signoff/entropy_array.toml`` and ``signoff run
signoff/array_core.toml``), at the corners of section 4. Harvests simulate the
extracted array (Magic, capacitance only) with schematic periphery and the kit's
n-well diode on each row's VDDC, with the self-timed sense enable. The minimum, typical (tt,
sample 1) and maximum are taken over the six harvest runs unless the row says
otherwise. They are given in the following table.

=====================================  =======  =======  =======  ====  ================================  ==========================
Parameter                              Min      Typ      Max      Unit  Level                             Limit
=====================================  =======  =======  =======  ====  ================================  ==========================
estimated min-entropy per cell         0.0934   0.1025   0.1249   bit   schematic cells, estimate         at least 0.08 (stretch)
drawn-cell lower bound of the above    0.0934   0.1025   0.1249   bit   schematic cells and balance
                                                                        bench offsets, estimate
entropy ratio against a plain 6T cell  1.008    1.024    1.134          schematic cells, estimate         at least 2 (out of reach)
energy per harvest (tt only)           71.1     71.1     71.5     pJ    transistors                       at most 140
gated standby (fast_hot only)                   13.7              nA    transistors                       at most 100
bit, read errors and read flips        0        0        0              extracted array                   0
ones among the 256 power-up bits       0.477    0.484    0.512          extracted array                   0.35 to 0.65
largest systematic cell offset         0.035    0.052    0.133    mV    extracted array, nominal          at most 1
largest q - qb at HOLD release         3.5      19.0     21.2     mV    extracted array                   at most 2 (open)
stack drive move while deciding        1.80     2.04     2.51     mV    extracted array                   at most 5
wake row current                       0.444    1.01     2.18     uA    schematic (stack bench)           0.3 to 2 (open)
stack bias settling from VDDA at 95 %  27.3     27.8     53.1     ns    extracted array                   at most 100
stack bias current, full mode          0.034    0.034    0.280    uA    schematic (stack bench)           at most 1
SLEEP to VDDA at 95 %                  11.5     18.3     37.2     ns    extracted array
=====================================  =======  =======  =======  ====  ================================  ==========================

The entropy rows are estimates over the six runs of the entropy bench, one for
each corner and sample (section 7). The largest systematic cell offset is taken
over tt, slow_cold and fast_hot with nominal devices (balance bench, one run a
corner), and its typical value is tt.

6.2 Read Timing
~~~~~~~~~~~~~~~

The read timing of both modes of section 5.2 is given in the following table.
The limits are those of the sign-off rows, which judge the self-timed mode. The
self-timed figures come from the harvests of the CI run of commit daf7855. The
clocked figures come from the harvests of the CI run of commit 2a0e0b6, whose
sequencer had only that mode and whose sense amplifier still drove its latch
directly. The clocked mode of this tree is checked once at tt on the one-column
bench (own rows read_clocked and read_clocked_flips, no wrong bit and no flipped
cell in the CI run of commit daf7855).

===================================  ==========  =======  =======  =======  ====  ===============  ==========================
Parameter                            Mode        Min      Typ      Max      Unit  Level            Limit
===================================  ==========  =======  =======  =======  ====  ===============  ==========================
wordline to latched data, worst row  self-timed  0.55     0.88     1.69     ns    extracted array  at most 6 (stretch 4)
wordline to latched data, worst row  clocked     4.96     4.96     5.05     ns    extracted array
wordline to sense enable             self-timed  0.35     0.57     1.09     ns    extracted array
smallest bitline split at SAE        self-timed  505.6    577.7    607.8    mV    extracted array  at least 232 (own row)
smallest bitline split at SAE        clocked     784.4    878.1    967.2    mV    extracted array
enable to 256 latched bits           self-timed  965.8    966.3    967.3    ns    extracted array  at most 1500
enable to 256 latched bits           clocked     950.23   950.33   950.60   ns    extracted array
===================================  ==========  =======  =======  =======  ====  ===============  ==========================

The self-timed mode meets the 4 ns stretch figure at every corner and sample.
The clocked mode meets the 6 ns limit by 0.95 ns and misses the 4 ns stretch
figure, because its SAE waits half a clock cycle. The smallest split at the
self-timed SAE is 10.9 offset sigmas of the sense amplifier, whose sigma is 35.1
to 46.4 mV over the corners and two samples (32 amplifiers each, ``make
sense-offset`` outside CI on commit 2e9f330). The limit of 232 mV is five of the
largest sigma. The enable time is 10 ns longer than in the clocked run of commit
2a0e0b6 because the wake now lasts 57 cycles, so the latest decision keeps 100 ns
before release in every sample.

7. Entropy Estimate and its Method
----------------------------------

ngspice devices are silent in transient, so every entropy figure is an estimate
from fixed-seed mismatch and ``.noise``. The cells decide while their row rails
charge after HOLD falls, not at the settled wake rails, so the entropy bench
(benches/entropy.py) first runs a wake transient of the 16 by 16 array with its
row stacks, stack bias, header and n-well diodes and takes the median VDDC and
VSSC at which the cells decide. It then self-biases both halves of each of the
same 256 cells on those rails and takes the trip offset of each cell as the left
threshold minus the right one. A
Gaussian is fitted to the 256 offsets. A ``.noise`` run of the centre cell gives
the rms of the difference of the two half outputs from 1 MHz to 100 GHz. The
probability of a one is the normal integral of offset over noise, and the
figure is -log2 max(p, 1 - p) averaged over the fitted Gaussian. The offsets of
the tt run, sample 1, are shown against the noise below.

.. image:: offsets_noise.png

The estimate of the schematic cells is 0.0934 bit per cell at the worst corner
(slow_cold, sample 1), 0.103 bit at tt and 0.115 bit at fast_hot (sample 1),
against the stretch figure of at least 0.08 bit (CI run of commit daf7855). The
decision rails are 0.43 to 0.78 V of VDDC over the corners, below the settled
wake rails of 0.80 to 1.00 V, and judged on the settled rails the ratio reads
1.028 to 1.126 in the same run. ``make entropy-decision`` (outside CI on commit
88d3f4c, doc/attempts/entropy_decision_rails.txt) found the two up to 4.6 %
apart, so the decision rails are the ones judged. Beside it the bench prints a
lower bound of the drawn-cell estimate: the same average with the fitted
Gaussian moved away from zero by the largest cell offset plus the largest
neighbour shift that the balance bench found on the extracted array at that
corner (0.052, 0.133 and 0.035 mV at tt, slow_cold and fast_hot), which gives
0.1025, 0.0934 and 0.1147 bit (sample 1), also estimates. The fitted mean is itself the
mean of 256 samples, so the offset is applied in the direction that lowers the
figure. The systematic offset is small against the mismatch, so bound and
estimate agree within 0.1 %. Neither includes the split that each cell carries
at HOLD release (section 5.1), which adds an offset of its own of 6.8 to 7.5 mV
rms at tt and slow_cold in the first hold-split record (``make
hold-split-attempts``, run outside CI on commit 2a0e0b6). The trip offsets
spread with about 17 mV rms against 3.1 to 3.7 mV of rms noise, so most cells
lean strongly to one state. The estimate has no term for the time that a cell
spends near its trip point on starved rails, which is the mechanism of the
published cell.

Long records come from the model. ``make records SEED=7 HARVESTS=4000`` runs
4000 harvests (1,024,000 bits) of the real-number model at the chosen corner,
with offsets drawn once from the fitted Gaussian of that corner and noise drawn
anew for every harvest, and estimates the most-common-value min-entropy of
Recommendation for the Entropy Sources Used for Random Bit Generation (section
6.3.1) of each cell's sequence and of the serial stream
(model/records_entropy.py). The cutoffs of the repetition-count and
adaptive-proportion tests of the same Recommendation (section 4.4) follow from
the claimed min-entropy. The records of the following table both come from the
model, not from transistors, and were made before the redraw, with the first
drawn cell's parameters.

==========  ====  ========  ====================  ================  ==================  ==========  ==========
Corner      Seed  Bits      Stream MCV (bit)      Cell MCV, mean    Cell MCV, minimum   RCT cutoff  APT cutoff
==========  ====  ========  ====================  ================  ==================  ==========  ==========
tt          7     1024000   0.972                 0.112             0.000               180         985
slow_cold   7     1024000   0.966                 0.104             0.000               194         989
==========  ====  ========  ====================  ================  ==================  ==========  ==========

The cutoffs take the mean over the cells as the claimed min-entropy. The serial
stream interleaves 256 cells of different bias, so its estimate is close to 1 bit
and overstates the source, and the per-cell figure is the one to use. Cells held
by their offset repeat every harvest and fail their own repetition-count and
adaptive-proportion tests (418 and 552 failures over the cells at tt, none on the
serial stream), which an on-line health test per cell would flag.

8. Departures from the Published Cell
-------------------------------------

The macro departs from the noise-sensitive cell of "Enhancing Noise Sensitivity
of Embedded SRAMs for Robust True Random Number Generation in SoCs" (Section
III.A) in two ways.

- The published cell cascades three pass devices in each of its level-up and
  level-down stacks. At 1.2 V three threshold drops leave no swing, so each
  stack here is one sized sg13_lv device shared by the 16 cells of a row, and
  the replica bias of stack_bias sets how far it is on.
- The published cell is read at its reduced swing. Here the sequencer drives the
  stack gates fully on before the first read, so every read sees full VDDA and
  VSS and the read ratio holds at every corner.

9. Entropy Ratio
----------------

The specification asks for a mean estimated min-entropy of at least twice that
of a plain 6T cell of equal area at the worst corner. The CI run of commit
daf7855 gives 1.008 (slow_cold, sample 1), with a best figure of 1.134
(fast_hot, sample 2). The row stays printed as unmet and is out of reach by analysis and
three recorded attempts (Entropy Estimate of the Cell Arrays, sections 2 to 7),
made by ``make entropy-attempts`` on commit c03acd7 with the present cells and
bias and the bench at the settled wake rails: the
first-cut sizes (1.028 to 1.118), the pair length doubled with the plain cell at
the same lengths (0.992 to 1.063), and the wake row current swept from about
0.6 uA to 0.03 uA (1.018 to 1.117). Each attempt's record is in doc/attempts/.
Trip offset and kT/C noise both scale as one over the root of device area,
neither moves with the rail width, and a plain cell of equal area decides near
weak inversion too, on its own supply ramp.

10. Layout
----------

Only the cell array is drawn, by layout/array_core.tcl in Magic from the kit's
device generators. The bit cell measures 2.28 um by 4.40 um (10.03 um2) and is
point-symmetric: a rotation by 180 degrees about its centre maps every shape of
one half onto the other, so q and qb couple equally to every net that moves
during the wake. Its nMOS pairs sit on both long edges with a VSSC line and a
wordline line each, and its pull-ups share an n-well band through the middle,
tied to VDDC at every column boundary, with VDDC on Metal3. A Metal1 and a poly
shield on VDDC run between the columns, and each n-well tie is ringed by poly on
VDDC joined to the shields, so no gate of one cell faces a gate of its
neighbour. The cell is 2.28 um wide for the ring's spacing to the pull-up
active. Cells are placed by translation, inside a ring of dummy cells drawn from
the same shapes. The edge columns hold q on VDDC and qb on VSSC through their
own pull-up and pull-down, with their access gates on VSS and the gates of the
qb half on VDDC, and the edge rows sit on rails tied to VSS. No dummy device has
both diffusions on one rail, since the extraction would then give it the whole
rail as a junction. With its row stacks the array measures 59.24 um by 80.05 um
(4742 um2). The kit's DRC finds no error and LVS matches the schematic, and the
project's own scripts check LU.b, LU.a and the wide-metal spacing rules. The
results are in section 12. The array of the CI run of commit daf7855 is shown
below.

.. image:: array_core_layout.png

The sequencer goes through the kit's stock OpenROAD flow (flow/run_flow.py, one
thread, 100 MHz, 5 % derate). The routed block of the same run is shown below.

.. image:: sequencer_layout.png

11. Model
---------

model/entropy_array_model.sv is a real-number model of entropy_array with its
ports. It charges VDDA through the header into the decap with its time constant,
settles the wake bias from its preset, decides each cell after HOLD falls at a
rail delay plus its regeneration time times the logarithm of swing over its
offset and a fresh noise draw, holds and releases the rails, reads each row with
the wordline delay and either the self-timed or the clocked sense enable and the
SAE-to-Q delay, and integrates the supply charge of every phase and the gated
current. A cell still undecided at STACK_FULL stops the model run with an error.
Its parameters come from short block decks at the same corner and sample
(model/params.py). The decks carry the macro's loads: the header ramp with every
load of VDDA and the extracted wiring, the wake of one row with its n-well
diode, dummies and wiring beside 15 loaded rows, the rail delay and regeneration
fitted to 16 planted offsets, a one-column read through the row decoder and the
sense-enable timer with VDDA through the header and the other 15 columns'
current, the gated supply, and the offsets and noise. Each harvest's post script
runs those decks with the models, seed and temperature of its own deck and runs
the model with the sequencer RTL in Icarus.

The sign-off row model_latency holds the model's harvest latency within 15 % of
the transistors'. In the clocked sequence this row agrees by construction,
because the harvest latency is a count of the sequencer's clock cycles in the
model and on the transistors alike. It shows that the model carries the
sequencer's counts, and says nothing of the analog time constants. The error of
every figure that the post compares is shown below against the 15 % limit, one
point for each corner and sample.

.. image:: model_comparison.png

The model is judged on what the clock does not set by five own rows, each its
figure against the harvest's within 15 % at every corner and sample. Their worst
errors in the CI run of commit daf7855 are given in the following table, with
the model's and the harvest's figures of that run.

===========================  ========  =====================  ========================  ===========
Row                          Worst     Where                  Model / harvest there     Limit
===========================  ========  =====================  ========================  ===========
model_vdda_ramp              2.18 %    fast_hot, sample 1     11.81 / 11.55 ns          at most 15 %
model_bias_settle_match      11.2 %    slow_cold, sample 2    47.19 / 53.11 ns          at most 15 %
model_median_decision        4.50 %    slow_cold, sample 2    200.7 / 192.0 ns          at most 15 %
model_energy                 2.64 %    fast_hot, sample 1     114.7 / 111.8 pJ          at most 15 %
model_wl_to_data             12.3 %    slow_cold, sample 1    1.484 / 1.692 ns          at most 15 %
model_latency                0.031 %   slow_cold, sample 1    967.01 / 967.31 ns        at most 15 %
===========================  ========  =====================  ========================  ===========

The bias settling at slow_cold is set by the mismatch of a 2 um series switch of
the stack bias, which a block deck with the same seed draws differently from the
harvest, so the decks bias on nominal devices and give the corner's expected
value. Wordline to data is the model's most uncertain figure at slow_cold, where
the harvest takes the slowest of 256 reads with mismatch and the model one
nominal column.

12. Verification
----------------

The checks behind this datasheet are listed in the following table. Each runs in
CI through ``make test``.

==========================  =================================================  ==========================
Check                       Bench                                              Level
==========================  =================================================  ==========================
harvest rows                whole macro with the sequencer RTL in d_cosim      extracted array
entropy rows                entropy command bench                              schematic cells, estimate
standby                     gated macro transient                              transistors
array_read, read_split      two rows of opposite patterns, self-timed read     extracted array
read_clocked rows           one column read with the clocked sense enable      schematic cells
DRC, LVS                    kit decks through signoff                          layout
model rows against harvest  harvest post: block decks and the model            model against transistors
model parameter rows        model and stack command benches                    schematic blocks
sequencer bench and reset   self-checking bench and reset test in Icarus       logic
flow rows                   stock OpenROAD flow, slow and fast Liberty         logic
balance rows                balance bench: offsets and neighbour shifts        extracted array, nominal
coupling rows               coupling bench on the extraction                   extracted array
own rule scripts            LU.b, LU.a and wide-metal spacing on the GDS       layout
==========================  =================================================  ==========================

Only a last line of SIGNOFF PASS is signed off. The last line of each
configuration in the CI run of commit daf7855 is given in the following table.

============================  ============  ==================================================
Configuration                 Last line     Rows left open
============================  ============  ==================================================
signoff/entropy_array.toml    SIGNOFF OPEN  entropy_ratio (out of reach), hold_split,
                                            model_row_current
signoff/array_core.toml       SIGNOFF PASS  none
============================  ============  ==================================================

The macro is therefore not signed off. Every open row is on the pending list
(signoff/pending) with its figures.

Eight faults are planted as patches applied to a copy: a header gate driver on
VDDA (fails standby), a tie loop that steps by the array width (fails the kit's
DRC and, as a second fault, the own LU.b script), STACK_FULL's polarity swapped
at stack_bias (fails the stack bench's full-mode current), a wake counter one
bit too narrow (fails the sequencer bench), a cross-coupling strap of the bit
cell started 0.2 um off its image (fails the balance bench's cell offset), the
upper half of one n-well tie's poly ring left out (fails the coupling bench's
neighbour coupling) and the self-timed sense enable fired from WL_EN with its
replica bypassed (fails array_read). The CI runs of commits daf7855 and 303da98
caught each, the last with 15 to 16 wrong bits of array_read in every run.

The pictures of this datasheet are written by ``make datasheet`` from one
finished sign-off run of the macro, which each names in its footer. The present
ones come from the CI run of commit daf7855.
