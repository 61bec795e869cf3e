sense_amp: StrongARM sense amplifier, 100 mV below vdd, both signs
* ------------------------------------------------------------------------------
* sense_amp.sp : sense amplifier decision, delay and hold
* ------------------------------------------------------------------------------
.include ../circuits/sense_amp.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.param split=0.1
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdd}
vvss  vss  0 0

* ------------------------------------------------------------------------------
* Bitlines
* ------------------------------------------------------------------------------
* Each amplifier first senses the opposite sign, so that Q has to move in the
* timed second decision (SAE at 8 ns). The swap is at 5 ns.
vblp  blp_src  0 pwl(0 {vdd-split} 5n {vdd-split} 5.1n {vdd})
vblbp blbp_src 0 pwl(0 {vdd}       5n {vdd}       5.1n {vdd-split})
rblp  blp_src  blp  1k
rblbp blbp_src blbp 1k
cblp  blp  0 20f
cblbp blbp 0 20f

vbln  bln_src  0 pwl(0 {vdd}       5n {vdd}       5.1n {vdd-split})
vblbn blbn_src 0 pwl(0 {vdd-split} 5n {vdd-split} 5.1n {vdd})
rbln  bln_src  bln  1k
rblbn blbn_src blbn 1k
cbln  bln  0 20f
cblbn blbn 0 20f

* ------------------------------------------------------------------------------
* Enable and amplifiers
* ------------------------------------------------------------------------------
vsae  sae_in 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0)
xbsp  saep sae_in vdd vss sg13g2_buf_1
xbsn  saen sae_in vdd vss sg13g2_buf_1

* Q high expected at the end
xsap  blp blbp saep qp vdda vss sense_amp
xlp   qp_load qp vdd vss sg13g2_buf_1
* Q low expected at the end
xsan  bln blbn saen qn vdda vss sense_amp
xln   qn_load qn vdd vss sg13g2_buf_1

.tran 5p 12n 0 10p

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.meas tran delay_rise trig v(saep) val='vdd/2' td=7n rise=1 targ v(qp) val='vdd/2' td=7n rise=1
.meas tran delay_fall trig v(saen) val='vdd/2' td=7n rise=1 targ v(qn) val='vdd/2' td=7n fall=1
.meas tran delay_ps param='1e12*max(delay_rise, delay_fall)'

* Q sampled after each SAE fall, so the latch has to hold the decision
.meas tran qp_first  find v(qp) at=4.9n
.meas tran qp_second find v(qp) at=11.9n
.meas tran qn_first  find v(qn) at=4.9n
.meas tran qn_second find v(qn) at=11.9n
.meas tran errors param='(qp_first > vdd/2) + (qp_second < vdd/2) + (qn_first < vdd/2) + (qn_second > vdd/2)'

.end
