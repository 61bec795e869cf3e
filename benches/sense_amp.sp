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


* ------------------------------------------------------------------------------
* Input offset
* ------------------------------------------------------------------------------
* 32 amplifiers share one differential staircase about 50 mV below VDDA, from
* -200 mV up in 4 mV steps of 2 ns, one decision a step. Each amplifier's offset
* is the input at the step where its Q first goes high; with mismatch samples
* the spread of the 32 offsets is the offset sigma.
.param step_ns=2 step_mv=4 first_mv=-200
vcm    cm   0 {vdd-0.05}
boffp  offp 0 v = v(cm) + 0.5e-3*(first_mv + step_mv*floor(time/(step_ns*1e-9)))
boffn  offn 0 v = v(cm) - 0.5e-3*(first_mv + step_mv*floor(time/(step_ns*1e-9)))
vsaeo  saeo_in 0 pulse(0 {vdd} 1n 50p 50p 0.9n {step_ns*1e-9})
xbso   saeo saeo_in vdd vss sg13g2_buf_8
xso0  offp offn saeo qo0  vdda vss sense_amp
xso1  offp offn saeo qo1  vdda vss sense_amp
xso2  offp offn saeo qo2  vdda vss sense_amp
xso3  offp offn saeo qo3  vdda vss sense_amp
xso4  offp offn saeo qo4  vdda vss sense_amp
xso5  offp offn saeo qo5  vdda vss sense_amp
xso6  offp offn saeo qo6  vdda vss sense_amp
xso7  offp offn saeo qo7  vdda vss sense_amp
xso8  offp offn saeo qo8  vdda vss sense_amp
xso9  offp offn saeo qo9  vdda vss sense_amp
xso10 offp offn saeo qo10 vdda vss sense_amp
xso11 offp offn saeo qo11 vdda vss sense_amp
xso12 offp offn saeo qo12 vdda vss sense_amp
xso13 offp offn saeo qo13 vdda vss sense_amp
xso14 offp offn saeo qo14 vdda vss sense_amp
xso15 offp offn saeo qo15 vdda vss sense_amp
xso16 offp offn saeo qo16 vdda vss sense_amp
xso17 offp offn saeo qo17 vdda vss sense_amp
xso18 offp offn saeo qo18 vdda vss sense_amp
xso19 offp offn saeo qo19 vdda vss sense_amp
xso20 offp offn saeo qo20 vdda vss sense_amp
xso21 offp offn saeo qo21 vdda vss sense_amp
xso22 offp offn saeo qo22 vdda vss sense_amp
xso23 offp offn saeo qo23 vdda vss sense_amp
xso24 offp offn saeo qo24 vdda vss sense_amp
xso25 offp offn saeo qo25 vdda vss sense_amp
xso26 offp offn saeo qo26 vdda vss sense_amp
xso27 offp offn saeo qo27 vdda vss sense_amp
xso28 offp offn saeo qo28 vdda vss sense_amp
xso29 offp offn saeo qo29 vdda vss sense_amp
xso30 offp offn saeo qo30 vdda vss sense_amp
xso31 offp offn saeo qo31 vdda vss sense_amp

.tran 5p 204n 0 10p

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

* offset of each amplifier: the input of the step in which Q rose
.meas tran to0  when v(qo0)='vdd/2' rise=1 td=2n
.meas tran to1  when v(qo1)='vdd/2' rise=1 td=2n
.meas tran to2  when v(qo2)='vdd/2' rise=1 td=2n
.meas tran to3  when v(qo3)='vdd/2' rise=1 td=2n
.meas tran to4  when v(qo4)='vdd/2' rise=1 td=2n
.meas tran to5  when v(qo5)='vdd/2' rise=1 td=2n
.meas tran to6  when v(qo6)='vdd/2' rise=1 td=2n
.meas tran to7  when v(qo7)='vdd/2' rise=1 td=2n
.meas tran to8  when v(qo8)='vdd/2' rise=1 td=2n
.meas tran to9  when v(qo9)='vdd/2' rise=1 td=2n
.meas tran to10 when v(qo10)='vdd/2' rise=1 td=2n
.meas tran to11 when v(qo11)='vdd/2' rise=1 td=2n
.meas tran to12 when v(qo12)='vdd/2' rise=1 td=2n
.meas tran to13 when v(qo13)='vdd/2' rise=1 td=2n
.meas tran to14 when v(qo14)='vdd/2' rise=1 td=2n
.meas tran to15 when v(qo15)='vdd/2' rise=1 td=2n
.meas tran to16 when v(qo16)='vdd/2' rise=1 td=2n
.meas tran to17 when v(qo17)='vdd/2' rise=1 td=2n
.meas tran to18 when v(qo18)='vdd/2' rise=1 td=2n
.meas tran to19 when v(qo19)='vdd/2' rise=1 td=2n
.meas tran to20 when v(qo20)='vdd/2' rise=1 td=2n
.meas tran to21 when v(qo21)='vdd/2' rise=1 td=2n
.meas tran to22 when v(qo22)='vdd/2' rise=1 td=2n
.meas tran to23 when v(qo23)='vdd/2' rise=1 td=2n
.meas tran to24 when v(qo24)='vdd/2' rise=1 td=2n
.meas tran to25 when v(qo25)='vdd/2' rise=1 td=2n
.meas tran to26 when v(qo26)='vdd/2' rise=1 td=2n
.meas tran to27 when v(qo27)='vdd/2' rise=1 td=2n
.meas tran to28 when v(qo28)='vdd/2' rise=1 td=2n
.meas tran to29 when v(qo29)='vdd/2' rise=1 td=2n
.meas tran to30 when v(qo30)='vdd/2' rise=1 td=2n
.meas tran to31 when v(qo31)='vdd/2' rise=1 td=2n
.meas tran off0  param='first_mv + step_mv*floor((to0 - 1e-9)/(step_ns*1e-9))'
.meas tran off1  param='first_mv + step_mv*floor((to1 - 1e-9)/(step_ns*1e-9))'
.meas tran off2  param='first_mv + step_mv*floor((to2 - 1e-9)/(step_ns*1e-9))'
.meas tran off3  param='first_mv + step_mv*floor((to3 - 1e-9)/(step_ns*1e-9))'
.meas tran off4  param='first_mv + step_mv*floor((to4 - 1e-9)/(step_ns*1e-9))'
.meas tran off5  param='first_mv + step_mv*floor((to5 - 1e-9)/(step_ns*1e-9))'
.meas tran off6  param='first_mv + step_mv*floor((to6 - 1e-9)/(step_ns*1e-9))'
.meas tran off7  param='first_mv + step_mv*floor((to7 - 1e-9)/(step_ns*1e-9))'
.meas tran off8  param='first_mv + step_mv*floor((to8 - 1e-9)/(step_ns*1e-9))'
.meas tran off9  param='first_mv + step_mv*floor((to9 - 1e-9)/(step_ns*1e-9))'
.meas tran off10 param='first_mv + step_mv*floor((to10 - 1e-9)/(step_ns*1e-9))'
.meas tran off11 param='first_mv + step_mv*floor((to11 - 1e-9)/(step_ns*1e-9))'
.meas tran off12 param='first_mv + step_mv*floor((to12 - 1e-9)/(step_ns*1e-9))'
.meas tran off13 param='first_mv + step_mv*floor((to13 - 1e-9)/(step_ns*1e-9))'
.meas tran off14 param='first_mv + step_mv*floor((to14 - 1e-9)/(step_ns*1e-9))'
.meas tran off15 param='first_mv + step_mv*floor((to15 - 1e-9)/(step_ns*1e-9))'
.meas tran off16 param='first_mv + step_mv*floor((to16 - 1e-9)/(step_ns*1e-9))'
.meas tran off17 param='first_mv + step_mv*floor((to17 - 1e-9)/(step_ns*1e-9))'
.meas tran off18 param='first_mv + step_mv*floor((to18 - 1e-9)/(step_ns*1e-9))'
.meas tran off19 param='first_mv + step_mv*floor((to19 - 1e-9)/(step_ns*1e-9))'
.meas tran off20 param='first_mv + step_mv*floor((to20 - 1e-9)/(step_ns*1e-9))'
.meas tran off21 param='first_mv + step_mv*floor((to21 - 1e-9)/(step_ns*1e-9))'
.meas tran off22 param='first_mv + step_mv*floor((to22 - 1e-9)/(step_ns*1e-9))'
.meas tran off23 param='first_mv + step_mv*floor((to23 - 1e-9)/(step_ns*1e-9))'
.meas tran off24 param='first_mv + step_mv*floor((to24 - 1e-9)/(step_ns*1e-9))'
.meas tran off25 param='first_mv + step_mv*floor((to25 - 1e-9)/(step_ns*1e-9))'
.meas tran off26 param='first_mv + step_mv*floor((to26 - 1e-9)/(step_ns*1e-9))'
.meas tran off27 param='first_mv + step_mv*floor((to27 - 1e-9)/(step_ns*1e-9))'
.meas tran off28 param='first_mv + step_mv*floor((to28 - 1e-9)/(step_ns*1e-9))'
.meas tran off29 param='first_mv + step_mv*floor((to29 - 1e-9)/(step_ns*1e-9))'
.meas tran off30 param='first_mv + step_mv*floor((to30 - 1e-9)/(step_ns*1e-9))'
.meas tran off31 param='first_mv + step_mv*floor((to31 - 1e-9)/(step_ns*1e-9))'
.meas tran offset_mean_mv param='(off0 + off1 + off2 + off3 + off4 + off5 + off6 + off7 + off8
+ + off9 + off10 + off11 + off12 + off13 + off14 + off15 + off16 + off17 + off18 + off19 + off20
+ + off21 + off22 + off23 + off24 + off25 + off26 + off27 + off28 + off29 + off30 + off31)/32'
.meas tran offset_square param='(off0*off0 + off1*off1 + off2*off2 + off3*off3 + off4*off4
+ + off5*off5 + off6*off6 + off7*off7 + off8*off8 + off9*off9 + off10*off10 + off11*off11
+ + off12*off12 + off13*off13 + off14*off14 + off15*off15 + off16*off16 + off17*off17 + off18*off18
+ + off19*off19 + off20*off20 + off21*off21 + off22*off22 + off23*off23 + off24*off24 + off25*off25
+ + off26*off26 + off27*off27 + off28*off28 + off29*off29 + off30*off30 + off31*off31)/32'
.meas tran offset_variance param='offset_square - offset_mean_mv*offset_mean_mv'
.meas tran offset_sigma_mv param='sqrt(offset_variance)'

.end
