read: one row read through one column, delays and charge for the model
* ------------------------------------------------------------------------------
* read.sp : one-column read for the model
* ------------------------------------------------------------------------------
.include ../../circuits/ns_cell.spice
.include ../../circuits/precharge.spice
.include ../../circuits/wl_driver.spice
.include ../../circuits/sense_amp.spice
.include ../../circuits/row_decoder.spice
.include ../../circuits/sae_timer.spice
.include ../../circuits/sleep_header.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvss  vss  0 0
vsleep sleep 0 0
* VDDA comes through the header and its decap as in the macro, and the other 15
* columns draw this column's current from it, so VDDA sags through the read as
* it does when 16 columns read together.
xhdr  vdda_h vdda_h vss sleep vdd vss sleep_header
vvdda vdda_h vdda 0
bcols vdda_h 0 i = 15*(i(vvdda) - i(vwl))
* feed of the row decoder, the wordline drivers and the sense-enable timer, which
* serve all 16 columns once
vwl   vdda vdda_wl 0

* ------------------------------------------------------------------------------
* Controls through always-on kit buffers
* ------------------------------------------------------------------------------
* Row 3 (stored 1) is read as the sequencer reads a row in the product mode:
* WL_EN and precharge off together, the sense enable self-timed, all off 6 ns
* after WL_EN.
vpre   pre_n_in 0 pwl(0 0 2n 0 2.1n {vdd} 8.5n {vdd} 8.6n 0)
vwlen  wl_en_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 8.5n {vdd} 8.6n 0)
vsae   sae      0 0
vmode  sae_clocked 0 0
vclamp blclamp  0 0
va0    a0       0 {vdd}
va1    a1       0 {vdd}
va2    a2       0 0
va3    a3       0 0
xbpre   pre_n pre_n_in vdd vss sg13g2_buf_1
xbwlen  wl_en wl_en_in vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Row select and sense enable
* ------------------------------------------------------------------------------
xdec   a0 a1 a2 a3 wl_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+      sel12 sel13 sel14 sel15 vdda_wl vss row_decoder
xtimer wl_en sae sae_clocked sae_t vdda_wl vss sae_timer

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* VDDC on VDDA and VSSC on VSS, as after release. 48 fF stands in for the rest
* of each wordline (40 fF of drawn wire and the access gates of 15 cells) and
* 20 fF for each bitline.
xc0   bl blb wl0   vdda vss vdda vss ns_cell
xwl0   sel0  vss wl0   vdda_wl vss wl_driver
cwl0   wl0   0 48f
xc1   bl blb wl1   vdda vss vdda vss ns_cell
xwl1   sel1  vss wl1   vdda_wl vss wl_driver
cwl1   wl1   0 48f
xc2   bl blb wl2   vdda vss vdda vss ns_cell
xwl2   sel2  vss wl2   vdda_wl vss wl_driver
cwl2   wl2   0 48f
xc3   bl blb wl3   vdda vss vdda vss ns_cell
xwl3   sel3  vss wl3   vdda_wl vss wl_driver
cwl3   wl3   0 48f
xc4   bl blb wl4   vdda vss vdda vss ns_cell
xwl4   sel4  vss wl4   vdda_wl vss wl_driver
cwl4   wl4   0 48f
xc5   bl blb wl5   vdda vss vdda vss ns_cell
xwl5   sel5  vss wl5   vdda_wl vss wl_driver
cwl5   wl5   0 48f
xc6   bl blb wl6   vdda vss vdda vss ns_cell
xwl6   sel6  vss wl6   vdda_wl vss wl_driver
cwl6   wl6   0 48f
xc7   bl blb wl7   vdda vss vdda vss ns_cell
xwl7   sel7  vss wl7   vdda_wl vss wl_driver
cwl7   wl7   0 48f
xc8   bl blb wl8   vdda vss vdda vss ns_cell
xwl8   sel8  vss wl8   vdda_wl vss wl_driver
cwl8   wl8   0 48f
xc9   bl blb wl9   vdda vss vdda vss ns_cell
xwl9   sel9  vss wl9   vdda_wl vss wl_driver
cwl9   wl9   0 48f
xc10  bl blb wl10  vdda vss vdda vss ns_cell
xwl10  sel10 vss wl10  vdda_wl vss wl_driver
cwl10  wl10  0 48f
xc11  bl blb wl11  vdda vss vdda vss ns_cell
xwl11  sel11 vss wl11  vdda_wl vss wl_driver
cwl11  wl11  0 48f
xc12  bl blb wl12  vdda vss vdda vss ns_cell
xwl12  sel12 vss wl12  vdda_wl vss wl_driver
cwl12  wl12  0 48f
xc13  bl blb wl13  vdda vss vdda vss ns_cell
xwl13  sel13 vss wl13  vdda_wl vss wl_driver
cwl13  wl13  0 48f
xc14  bl blb wl14  vdda vss vdda vss ns_cell
xwl14  sel14 vss wl14  vdda_wl vss wl_driver
cwl14  wl14  0 48f
xc15  bl blb wl15  vdda vss vdda vss ns_cell
xwl15  sel15 vss wl15  vdda_wl vss wl_driver
cwl15  wl15  0 48f
cbl  bl  0 20f
cblb blb 0 20f

xpre bl blb pre_n blclamp vdda vss precharge
xsa  bl blb sae_t q vdda vss sense_amp
xq   q_load q vdd vss sg13g2_buf_1

* The other 15 amplifiers of the row load the sense enable as in the macro. They
* have a supply of their own, since the column's charge already counts 16 of them.
vsad  vdda_dummy 0 {vdd}
xsad1  vdda_dummy vdda_dummy sae_t qd1  vdda_dummy vss sense_amp
xsad2  vdda_dummy vdda_dummy sae_t qd2  vdda_dummy vss sense_amp
xsad3  vdda_dummy vdda_dummy sae_t qd3  vdda_dummy vss sense_amp
xsad4  vdda_dummy vdda_dummy sae_t qd4  vdda_dummy vss sense_amp
xsad5  vdda_dummy vdda_dummy sae_t qd5  vdda_dummy vss sense_amp
xsad6  vdda_dummy vdda_dummy sae_t qd6  vdda_dummy vss sense_amp
xsad7  vdda_dummy vdda_dummy sae_t qd7  vdda_dummy vss sense_amp
xsad8  vdda_dummy vdda_dummy sae_t qd8  vdda_dummy vss sense_amp
xsad9  vdda_dummy vdda_dummy sae_t qd9  vdda_dummy vss sense_amp
xsad10 vdda_dummy vdda_dummy sae_t qd10 vdda_dummy vss sense_amp
xsad11 vdda_dummy vdda_dummy sae_t qd11 vdda_dummy vss sense_amp
xsad12 vdda_dummy vdda_dummy sae_t qd12 vdda_dummy vss sense_amp
xsad13 vdda_dummy vdda_dummy sae_t qd13 vdda_dummy vss sense_amp
xsad14 vdda_dummy vdda_dummy sae_t qd14 vdda_dummy vss sense_amp
xsad15 vdda_dummy vdda_dummy sae_t qd15 vdda_dummy vss sense_amp

* odd rows hold 1 (q high), even rows 0; Q starts low
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd}
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd}
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(q)=0 v(xsa.qb)={vdd}

.tran 5p 14n 0 10p

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.meas tran t_wl_en when v(wl_en)='vdd/2' rise=1
.meas tran t_wl3   when v(wl3)='vdd/2'   rise=1
.meas tran t_sae3  when v(sae_t)='vdd/2' rise=1
.meas tran t_q_one when v(q)='vdd/2'     rise=1
.meas tran wl_en_to_wl_ps  param='1e12*(t_wl3 - t_wl_en)'
.meas tran wl_en_to_sae_ps param='1e12*(t_sae3 - t_wl_en)'
.meas tran sae_to_q_ps     param='1e12*(t_q_one - t_sae3)'
* the read and the precharge that restores its bitline
.meas tran read_charge integ i(vvdda) from=2n to=14n
.meas tran wordline_charge integ i(vwl) from=2n to=14n
.meas tran read_charge_pc param='1e12*read_charge'
.meas tran wordline_charge_pc param='1e12*wordline_charge'
.meas tran q_one find v(q) at=13.9n
.meas tran errors param='(q_one < vdd/2)'

.end
