wake: wake bias and row decisions for the model, with the rows' own loads
* ------------------------------------------------------------------------------
* wake.sp : wake bias and row decisions for the model
* ------------------------------------------------------------------------------
.include ../../circuits/sleep_header.spice
.include ../../circuits/stack_bias.spice
.include ../../circuits/row_stack.spice
.include ../../circuits/ns_half.spice
.include ../../circuits/ns_dummy.spice
* ns_half_nominal, ns_dummy_nominal, row_stack_nominal and stack_bias_nominal are
* the same cells with mismatch off, written by model/params.py
.include nominal.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
* Wiring of the drawn array, lumped to VSS except between q and qb. model/params.py
* sets it from the extraction when the cells come from one, and leaves 0 for
* schematic cells.
.param c_vddc=0 c_vssc=0 c_stack_p=0 c_stack_n=0
.param c_node_vddc=0 c_node_vssc=0 c_node_pair=0 c_node_vss=0
* rshunt (1 pA/V on every node) lets a run with every stack fully on pass HOLD
* release, which stopped with 'timestep too small' on VDDA without it
.option method=gear reltol=1e-4 rshunt=1e12 klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* 0 V feeds: header, bias, row 0 and the 15 rows of row 1
vvdd   vdd   0          {vdd}
vvss   vss   0          0
vhdr   vdd   vdd_hdr    0
vbias  vdda  vdda_bias  0
vrow0  vdda  vdda_row0  0
vrow1  vdda  vdda_row1  0

* ------------------------------------------------------------------------------
* Controls through always-on kit buffers
* ------------------------------------------------------------------------------
* The sequence of one harvest without its read: start 30 ns, HOLD for 150 ns of
* wake and 400 ns more until STACK_FULL, as in the sequencer's 55 wake cycles,
* then 110 ns on full rails before SLEEP rises. The periphery is left out, since
* it draws only leakage once VDDA has charged (ramp.sp carries it).
vsleep  sleep_in  0 pwl(0 {vdd}  10n {vdd}  10.1n 0  700n 0  700.1n {vdd})
vhold   hold_in   0 pwl(0 {vdd}  190n {vdd}  190.1n 0)
vpreset preset_in 0 pwl(0 0  10n 0  10.1n {vdd}  40n {vdd}  40.1n 0)
vfull   full_in   0 pwl(0 0  590n 0  590.1n {vdd})

* the harvest's buffer sizes, buf_4 on HOLD for the clamps that it drives
xbsleep  sleep      sleep_in  vdd vss sg13g2_buf_2
xbhold   hold       hold_in   vdd vss sg13g2_buf_4
xbpreset preset     preset_in vdd vss sg13g2_buf_2
xbfull   stack_full full_in   vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Header and bias
* ------------------------------------------------------------------------------
xheader vdda stack_p stack_n sleep vdd_hdr vss sleep_header
* nominal, as in ramp.sp
xbias   stack_p stack_n stack_full preset vdda_bias vss stack_bias_nominal
cstack_p stack_p vss {c_stack_p}
cstack_n stack_n vss {c_stack_n}

* ------------------------------------------------------------------------------
* Row 0: one row of the sample
* ------------------------------------------------------------------------------
xstack0 vddc0 vssc0 stack_p stack_n hold vdda_row0 vss row_stack
* Each row's n-well band (18 cells of 2.28 um by 0.92 um) is tied to its VDDC.
* The kit's n-well to substrate diode stands in for it, as in the harvest.
xwell0  vddc0 vss ddnwpsub w=0.92u l=41.04u
cvddc0  vddc0 vss {c_vddc}
cvssc0  vssc0 vss {c_vssc}
* the edge columns' dummies
xdummy0l vss vss vddc0 vssc0 vdda vss ns_dummy
xdummy0r vss vss vddc0 vssc0 vdda vss ns_dummy
* halves as in ns_cell, with bitlines on VSS as under the bitline clamp and the
* wordline low; the nodes are named so that their wiring can reach them
xq0l  qb0  q0  vss vss vddc0 vssc0 vdda vss ns_half
xq0r  q0   qb0 vss vss vddc0 vssc0 vdda vss ns_half
xq1l  qb1  q1  vss vss vddc0 vssc0 vdda vss ns_half
xq1r  q1   qb1 vss vss vddc0 vssc0 vdda vss ns_half
xq2l  qb2  q2  vss vss vddc0 vssc0 vdda vss ns_half
xq2r  q2   qb2 vss vss vddc0 vssc0 vdda vss ns_half
xq3l  qb3  q3  vss vss vddc0 vssc0 vdda vss ns_half
xq3r  q3   qb3 vss vss vddc0 vssc0 vdda vss ns_half
xq4l  qb4  q4  vss vss vddc0 vssc0 vdda vss ns_half
xq4r  q4   qb4 vss vss vddc0 vssc0 vdda vss ns_half
xq5l  qb5  q5  vss vss vddc0 vssc0 vdda vss ns_half
xq5r  q5   qb5 vss vss vddc0 vssc0 vdda vss ns_half
xq6l  qb6  q6  vss vss vddc0 vssc0 vdda vss ns_half
xq6r  q6   qb6 vss vss vddc0 vssc0 vdda vss ns_half
xq7l  qb7  q7  vss vss vddc0 vssc0 vdda vss ns_half
xq7r  q7   qb7 vss vss vddc0 vssc0 vdda vss ns_half
xq8l  qb8  q8  vss vss vddc0 vssc0 vdda vss ns_half
xq8r  q8   qb8 vss vss vddc0 vssc0 vdda vss ns_half
xq9l  qb9  q9  vss vss vddc0 vssc0 vdda vss ns_half
xq9r  q9   qb9 vss vss vddc0 vssc0 vdda vss ns_half
xq10l  qb10  q10  vss vss vddc0 vssc0 vdda vss ns_half
xq10r  q10   qb10 vss vss vddc0 vssc0 vdda vss ns_half
xq11l  qb11  q11  vss vss vddc0 vssc0 vdda vss ns_half
xq11r  q11   qb11 vss vss vddc0 vssc0 vdda vss ns_half
xq12l  qb12  q12  vss vss vddc0 vssc0 vdda vss ns_half
xq12r  q12   qb12 vss vss vddc0 vssc0 vdda vss ns_half
xq13l  qb13  q13  vss vss vddc0 vssc0 vdda vss ns_half
xq13r  q13   qb13 vss vss vddc0 vssc0 vdda vss ns_half
xq14l  qb14  q14  vss vss vddc0 vssc0 vdda vss ns_half
xq14r  q14   qb14 vss vss vddc0 vssc0 vdda vss ns_half
xq15l  qb15  q15  vss vss vddc0 vssc0 vdda vss ns_half
xq15r  q15   qb15 vss vss vddc0 vssc0 vdda vss ns_half
cq0p   q0  qb0  {c_node_pair}
cq0d  q0 vddc0 {c_node_vddc}
cq0s  q0 vssc0 {c_node_vssc}
cq0g  q0 vss   {c_node_vss}
cqb0d  qb0 vddc0 {c_node_vddc}
cqb0s  qb0 vssc0 {c_node_vssc}
cqb0g  qb0 vss   {c_node_vss}
cq1p   q1  qb1  {c_node_pair}
cq1d  q1 vddc0 {c_node_vddc}
cq1s  q1 vssc0 {c_node_vssc}
cq1g  q1 vss   {c_node_vss}
cqb1d  qb1 vddc0 {c_node_vddc}
cqb1s  qb1 vssc0 {c_node_vssc}
cqb1g  qb1 vss   {c_node_vss}
cq2p   q2  qb2  {c_node_pair}
cq2d  q2 vddc0 {c_node_vddc}
cq2s  q2 vssc0 {c_node_vssc}
cq2g  q2 vss   {c_node_vss}
cqb2d  qb2 vddc0 {c_node_vddc}
cqb2s  qb2 vssc0 {c_node_vssc}
cqb2g  qb2 vss   {c_node_vss}
cq3p   q3  qb3  {c_node_pair}
cq3d  q3 vddc0 {c_node_vddc}
cq3s  q3 vssc0 {c_node_vssc}
cq3g  q3 vss   {c_node_vss}
cqb3d  qb3 vddc0 {c_node_vddc}
cqb3s  qb3 vssc0 {c_node_vssc}
cqb3g  qb3 vss   {c_node_vss}
cq4p   q4  qb4  {c_node_pair}
cq4d  q4 vddc0 {c_node_vddc}
cq4s  q4 vssc0 {c_node_vssc}
cq4g  q4 vss   {c_node_vss}
cqb4d  qb4 vddc0 {c_node_vddc}
cqb4s  qb4 vssc0 {c_node_vssc}
cqb4g  qb4 vss   {c_node_vss}
cq5p   q5  qb5  {c_node_pair}
cq5d  q5 vddc0 {c_node_vddc}
cq5s  q5 vssc0 {c_node_vssc}
cq5g  q5 vss   {c_node_vss}
cqb5d  qb5 vddc0 {c_node_vddc}
cqb5s  qb5 vssc0 {c_node_vssc}
cqb5g  qb5 vss   {c_node_vss}
cq6p   q6  qb6  {c_node_pair}
cq6d  q6 vddc0 {c_node_vddc}
cq6s  q6 vssc0 {c_node_vssc}
cq6g  q6 vss   {c_node_vss}
cqb6d  qb6 vddc0 {c_node_vddc}
cqb6s  qb6 vssc0 {c_node_vssc}
cqb6g  qb6 vss   {c_node_vss}
cq7p   q7  qb7  {c_node_pair}
cq7d  q7 vddc0 {c_node_vddc}
cq7s  q7 vssc0 {c_node_vssc}
cq7g  q7 vss   {c_node_vss}
cqb7d  qb7 vddc0 {c_node_vddc}
cqb7s  qb7 vssc0 {c_node_vssc}
cqb7g  qb7 vss   {c_node_vss}
cq8p   q8  qb8  {c_node_pair}
cq8d  q8 vddc0 {c_node_vddc}
cq8s  q8 vssc0 {c_node_vssc}
cq8g  q8 vss   {c_node_vss}
cqb8d  qb8 vddc0 {c_node_vddc}
cqb8s  qb8 vssc0 {c_node_vssc}
cqb8g  qb8 vss   {c_node_vss}
cq9p   q9  qb9  {c_node_pair}
cq9d  q9 vddc0 {c_node_vddc}
cq9s  q9 vssc0 {c_node_vssc}
cq9g  q9 vss   {c_node_vss}
cqb9d  qb9 vddc0 {c_node_vddc}
cqb9s  qb9 vssc0 {c_node_vssc}
cqb9g  qb9 vss   {c_node_vss}
cq10p   q10  qb10  {c_node_pair}
cq10d  q10 vddc0 {c_node_vddc}
cq10s  q10 vssc0 {c_node_vssc}
cq10g  q10 vss   {c_node_vss}
cqb10d  qb10 vddc0 {c_node_vddc}
cqb10s  qb10 vssc0 {c_node_vssc}
cqb10g  qb10 vss   {c_node_vss}
cq11p   q11  qb11  {c_node_pair}
cq11d  q11 vddc0 {c_node_vddc}
cq11s  q11 vssc0 {c_node_vssc}
cq11g  q11 vss   {c_node_vss}
cqb11d  qb11 vddc0 {c_node_vddc}
cqb11s  qb11 vssc0 {c_node_vssc}
cqb11g  qb11 vss   {c_node_vss}
cq12p   q12  qb12  {c_node_pair}
cq12d  q12 vddc0 {c_node_vddc}
cq12s  q12 vssc0 {c_node_vssc}
cq12g  q12 vss   {c_node_vss}
cqb12d  qb12 vddc0 {c_node_vddc}
cqb12s  qb12 vssc0 {c_node_vssc}
cqb12g  qb12 vss   {c_node_vss}
cq13p   q13  qb13  {c_node_pair}
cq13d  q13 vddc0 {c_node_vddc}
cq13s  q13 vssc0 {c_node_vssc}
cq13g  q13 vss   {c_node_vss}
cqb13d  qb13 vddc0 {c_node_vddc}
cqb13s  qb13 vssc0 {c_node_vssc}
cqb13g  qb13 vss   {c_node_vss}
cq14p   q14  qb14  {c_node_pair}
cq14d  q14 vddc0 {c_node_vddc}
cq14s  q14 vssc0 {c_node_vssc}
cq14g  q14 vss   {c_node_vss}
cqb14d  qb14 vddc0 {c_node_vddc}
cqb14s  qb14 vssc0 {c_node_vssc}
cqb14g  qb14 vss   {c_node_vss}
cq15p   q15  qb15  {c_node_pair}
cq15d  q15 vddc0 {c_node_vddc}
cq15s  q15 vssc0 {c_node_vssc}
cq15g  q15 vss   {c_node_vss}
cqb15d  qb15 vddc0 {c_node_vddc}
cqb15s  qb15 vssc0 {c_node_vssc}
cqb15g  qb15 vss   {c_node_vss}

* ------------------------------------------------------------------------------
* Row 1: the other 15 rows, nominal, with planted offsets
* ------------------------------------------------------------------------------
* Every element of row 1 counts 15 times (m=15), so the bias lines and VDDA
* carry all 16 rows while they decide; the rows load each other through them.
* The source in each cell's left half shifts the qb that it sees, so the cell
* starts from that offset alone. The offsets span 0.75 to 48 mV in steps of a
* third, with alternating signs so that half the row goes each way.
xstack1 vddc1 vssc1 stack_p stack_n hold vdda_row1 vss row_stack_nominal m=15
xwell1  vddc1 vss ddnwpsub w=0.92u l=41.04u m=15
cvddc1  vddc1 vss {c_vddc} m=15
cvssc1  vssc1 vss {c_vssc} m=15
xdummy1l vss vss vddc1 vssc1 vdda vss ns_dummy_nominal m=15
xdummy1r vss vss vddc1 vssc1 vdda vss ns_dummy_nominal m=15
vp0  pin0  pqb0  0.7500m
vp1  pin1  pqb1  -0.9896m
vp2  pin2  pqb2  1.3058m
vp3  pin3  pqb3  -1.7230m
vp4  pin4  pqb4  2.2736m
vp5  pin5  pqb5  -3.0000m
vp6  pin6  pqb6  3.9585m
vp8  pin8  pqb8  6.8922m
vp9  pin9  pqb9  -9.0943m
vp10 pin10 pqb10 12.0000m
vp11 pin11 pqb11 -15.8341m
vp12 pin12 pqb12 20.8932m
vp13 pin13 pqb13 -27.5688m
vp14 pin14 pqb14 36.3772m
vp15 pin15 pqb15 -48.0000m
xp0l  pin0  pq0  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp0r  pq0   pqb0 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp1l  pin1  pq1  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp1r  pq1   pqb1 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp2l  pin2  pq2  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp2r  pq2   pqb2 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp3l  pin3  pq3  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp3r  pq3   pqb3 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp4l  pin4  pq4  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp4r  pq4   pqb4 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp5l  pin5  pq5  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp5r  pq5   pqb5 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp6l  pin6  pq6  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp6r  pq6   pqb6 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp7l  pin7  pq7  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp7r  pq7   pqb7 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp8l  pin8  pq8  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp8r  pq8   pqb8 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp9l  pin9  pq9  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp9r  pq9   pqb9 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp10l  pin10  pq10  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp10r  pq10   pqb10 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp11l  pin11  pq11  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp11r  pq11   pqb11 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp12l  pin12  pq12  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp12r  pq12   pqb12 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp13l  pin13  pq13  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp13r  pq13   pqb13 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp14l  pin14  pq14  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp14r  pq14   pqb14 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp15l  pin15  pq15  vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
xp15r  pq15   pqb15 vss vss vddc1 vssc1 vdda vss ns_half_nominal m=15
cpq0p  pq0  pqb0  {c_node_pair} m=15
cpq0d  pq0 vddc1 {c_node_vddc} m=15
cpq0s  pq0 vssc1 {c_node_vssc} m=15
cpq0g  pq0 vss   {c_node_vss} m=15
cpqb0d  pqb0 vddc1 {c_node_vddc} m=15
cpqb0s  pqb0 vssc1 {c_node_vssc} m=15
cpqb0g  pqb0 vss   {c_node_vss} m=15
cpq1p  pq1  pqb1  {c_node_pair} m=15
cpq1d  pq1 vddc1 {c_node_vddc} m=15
cpq1s  pq1 vssc1 {c_node_vssc} m=15
cpq1g  pq1 vss   {c_node_vss} m=15
cpqb1d  pqb1 vddc1 {c_node_vddc} m=15
cpqb1s  pqb1 vssc1 {c_node_vssc} m=15
cpqb1g  pqb1 vss   {c_node_vss} m=15
cpq2p  pq2  pqb2  {c_node_pair} m=15
cpq2d  pq2 vddc1 {c_node_vddc} m=15
cpq2s  pq2 vssc1 {c_node_vssc} m=15
cpq2g  pq2 vss   {c_node_vss} m=15
cpqb2d  pqb2 vddc1 {c_node_vddc} m=15
cpqb2s  pqb2 vssc1 {c_node_vssc} m=15
cpqb2g  pqb2 vss   {c_node_vss} m=15
cpq3p  pq3  pqb3  {c_node_pair} m=15
cpq3d  pq3 vddc1 {c_node_vddc} m=15
cpq3s  pq3 vssc1 {c_node_vssc} m=15
cpq3g  pq3 vss   {c_node_vss} m=15
cpqb3d  pqb3 vddc1 {c_node_vddc} m=15
cpqb3s  pqb3 vssc1 {c_node_vssc} m=15
cpqb3g  pqb3 vss   {c_node_vss} m=15
cpq4p  pq4  pqb4  {c_node_pair} m=15
cpq4d  pq4 vddc1 {c_node_vddc} m=15
cpq4s  pq4 vssc1 {c_node_vssc} m=15
cpq4g  pq4 vss   {c_node_vss} m=15
cpqb4d  pqb4 vddc1 {c_node_vddc} m=15
cpqb4s  pqb4 vssc1 {c_node_vssc} m=15
cpqb4g  pqb4 vss   {c_node_vss} m=15
cpq5p  pq5  pqb5  {c_node_pair} m=15
cpq5d  pq5 vddc1 {c_node_vddc} m=15
cpq5s  pq5 vssc1 {c_node_vssc} m=15
cpq5g  pq5 vss   {c_node_vss} m=15
cpqb5d  pqb5 vddc1 {c_node_vddc} m=15
cpqb5s  pqb5 vssc1 {c_node_vssc} m=15
cpqb5g  pqb5 vss   {c_node_vss} m=15
cpq6p  pq6  pqb6  {c_node_pair} m=15
cpq6d  pq6 vddc1 {c_node_vddc} m=15
cpq6s  pq6 vssc1 {c_node_vssc} m=15
cpq6g  pq6 vss   {c_node_vss} m=15
cpqb6d  pqb6 vddc1 {c_node_vddc} m=15
cpqb6s  pqb6 vssc1 {c_node_vssc} m=15
cpqb6g  pqb6 vss   {c_node_vss} m=15
cpq7p  pq7  pqb7  {c_node_pair} m=15
cpq7d  pq7 vddc1 {c_node_vddc} m=15
cpq7s  pq7 vssc1 {c_node_vssc} m=15
cpq7g  pq7 vss   {c_node_vss} m=15
cpqb7d  pqb7 vddc1 {c_node_vddc} m=15
cpqb7s  pqb7 vssc1 {c_node_vssc} m=15
cpqb7g  pqb7 vss   {c_node_vss} m=15
cpq8p  pq8  pqb8  {c_node_pair} m=15
cpq8d  pq8 vddc1 {c_node_vddc} m=15
cpq8s  pq8 vssc1 {c_node_vssc} m=15
cpq8g  pq8 vss   {c_node_vss} m=15
cpqb8d  pqb8 vddc1 {c_node_vddc} m=15
cpqb8s  pqb8 vssc1 {c_node_vssc} m=15
cpqb8g  pqb8 vss   {c_node_vss} m=15
cpq9p  pq9  pqb9  {c_node_pair} m=15
cpq9d  pq9 vddc1 {c_node_vddc} m=15
cpq9s  pq9 vssc1 {c_node_vssc} m=15
cpq9g  pq9 vss   {c_node_vss} m=15
cpqb9d  pqb9 vddc1 {c_node_vddc} m=15
cpqb9s  pqb9 vssc1 {c_node_vssc} m=15
cpqb9g  pqb9 vss   {c_node_vss} m=15
cpq10p  pq10  pqb10  {c_node_pair} m=15
cpq10d  pq10 vddc1 {c_node_vddc} m=15
cpq10s  pq10 vssc1 {c_node_vssc} m=15
cpq10g  pq10 vss   {c_node_vss} m=15
cpqb10d  pqb10 vddc1 {c_node_vddc} m=15
cpqb10s  pqb10 vssc1 {c_node_vssc} m=15
cpqb10g  pqb10 vss   {c_node_vss} m=15
cpq11p  pq11  pqb11  {c_node_pair} m=15
cpq11d  pq11 vddc1 {c_node_vddc} m=15
cpq11s  pq11 vssc1 {c_node_vssc} m=15
cpq11g  pq11 vss   {c_node_vss} m=15
cpqb11d  pqb11 vddc1 {c_node_vddc} m=15
cpqb11s  pqb11 vssc1 {c_node_vssc} m=15
cpqb11g  pqb11 vss   {c_node_vss} m=15
cpq12p  pq12  pqb12  {c_node_pair} m=15
cpq12d  pq12 vddc1 {c_node_vddc} m=15
cpq12s  pq12 vssc1 {c_node_vssc} m=15
cpq12g  pq12 vss   {c_node_vss} m=15
cpqb12d  pqb12 vddc1 {c_node_vddc} m=15
cpqb12s  pqb12 vssc1 {c_node_vssc} m=15
cpqb12g  pqb12 vss   {c_node_vss} m=15
cpq13p  pq13  pqb13  {c_node_pair} m=15
cpq13d  pq13 vddc1 {c_node_vddc} m=15
cpq13s  pq13 vssc1 {c_node_vssc} m=15
cpq13g  pq13 vss   {c_node_vss} m=15
cpqb13d  pqb13 vddc1 {c_node_vddc} m=15
cpqb13s  pqb13 vssc1 {c_node_vssc} m=15
cpqb13g  pqb13 vss   {c_node_vss} m=15
cpq14p  pq14  pqb14  {c_node_pair} m=15
cpq14d  pq14 vddc1 {c_node_vddc} m=15
cpq14s  pq14 vssc1 {c_node_vssc} m=15
cpq14g  pq14 vss   {c_node_vss} m=15
cpqb14d  pqb14 vddc1 {c_node_vddc} m=15
cpqb14s  pqb14 vssc1 {c_node_vssc} m=15
cpqb14g  pqb14 vss   {c_node_vss} m=15
cpq15p  pq15  pqb15  {c_node_pair} m=15
cpq15d  pq15 vddc1 {c_node_vddc} m=15
cpq15s  pq15 vssc1 {c_node_vssc} m=15
cpq15g  pq15 vss   {c_node_vss} m=15
cpqb15d  pqb15 vddc1 {c_node_vddc} m=15
cpqb15s  pqb15 vssc1 {c_node_vssc} m=15
cpqb15g  pqb15 vss   {c_node_vss} m=15

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
.save v(sleep) v(hold) v(preset) v(stack_full) v(vdda) v(stack_n) v(stack_p) v(vddc0) v(vssc0) v(vddc1) v(vssc1) i(vhdr) i(vbias) i(vrow0) i(vrow1)
.save v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15)
.save v(pq0) v(pqb0) v(pq1) v(pqb1) v(pq2) v(pqb2) v(pq3) v(pqb3) v(pq4) v(pqb4) v(pq5) v(pqb5) v(pq6) v(pqb6) v(pq7) v(pqb7) v(pq8) v(pqb8) v(pq9) v(pqb9) v(pq10) v(pqb10) v(pq11) v(pqb11) v(pq12) v(pqb12) v(pq13) v(pqb13) v(pq14) v(pqb14) v(pq15) v(pqb15)
.tran 0.5n 760n 0 0.2n

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(sleep) v(hold) v(preset) v(stack_full) v(vdda) v(stack_n) v(stack_p) v(vddc0) v(vssc0) v(vddc1) v(vssc1) i(vhdr) i(vbias) i(vrow0) i(vrow1) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15) v(pq0) v(pqb0) v(pq1) v(pqb1) v(pq2) v(pqb2) v(pq3) v(pqb3) v(pq4) v(pqb4) v(pq5) v(pqb5) v(pq6) v(pqb6) v(pq7) v(pqb7) v(pq8) v(pqb8) v(pq9) v(pqb9) v(pq10) v(pqb10) v(pq11) v(pqb11) v(pq12) v(pqb12) v(pq13) v(pqb13) v(pq14) v(pqb14) v(pq15) v(pqb15)
.endc

.end
