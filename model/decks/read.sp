read: one row read through one column, delays and charge for the model
* ------------------------------------------------------------------------------
* read.sp : one-column read for the model
* ------------------------------------------------------------------------------
.include ../../circuits/ns_cell.spice
.include ../../circuits/precharge.spice
.include ../../circuits/wl_driver.spice
.include ../../circuits/sense_amp.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdd}
vvss  vss  0 0
* the wordline drivers' own feed, since one row's wordline serves all 16 columns
vwl   vdda vdda_wl 0

* ------------------------------------------------------------------------------
* Controls through always-on kit buffers
* ------------------------------------------------------------------------------
* Row 3 (stored 1) is read as the sequencer reads a row: select and precharge
* off together, SAE 5 ns later, all off 6 ns after the select.
vpre   pre_n_in 0 pwl(0 0 2n 0 2.1n {vdd} 8.5n {vdd} 8.6n 0)
vsel3  sel3_in  0 pwl(0 0 2.5n 0 2.6n {vdd} 8.5n {vdd} 8.6n 0)
vsae   sae_in   0 pwl(0 0 7.5n 0 7.6n {vdd} 8.5n {vdd} 8.6n 0)
vclamp blclamp  0 0
xbpre   pre_n pre_n_in vdd vss sg13g2_buf_1
xbsel3  sel3  sel3_in  vdd vss sg13g2_buf_1
xbsae   sae   sae_in   vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* VDDC on VDDA and VSSC on VSS, as after release; 18 fF stands in for the rest
* of each wordline and 20 fF for each bitline.
xc0   bl blb wl0   vdda vss vdda vss ns_cell
xwl0   vss   vss wl0   vdda_wl vss wl_driver
cwl0   wl0   0 18f
xc1   bl blb wl1   vdda vss vdda vss ns_cell
xwl1   vss   vss wl1   vdda_wl vss wl_driver
cwl1   wl1   0 18f
xc2   bl blb wl2   vdda vss vdda vss ns_cell
xwl2   vss   vss wl2   vdda_wl vss wl_driver
cwl2   wl2   0 18f
xc3   bl blb wl3   vdda vss vdda vss ns_cell
xwl3   sel3  vss wl3   vdda_wl vss wl_driver
cwl3   wl3   0 18f
xc4   bl blb wl4   vdda vss vdda vss ns_cell
xwl4   vss   vss wl4   vdda_wl vss wl_driver
cwl4   wl4   0 18f
xc5   bl blb wl5   vdda vss vdda vss ns_cell
xwl5   vss   vss wl5   vdda_wl vss wl_driver
cwl5   wl5   0 18f
xc6   bl blb wl6   vdda vss vdda vss ns_cell
xwl6   vss   vss wl6   vdda_wl vss wl_driver
cwl6   wl6   0 18f
xc7   bl blb wl7   vdda vss vdda vss ns_cell
xwl7   vss   vss wl7   vdda_wl vss wl_driver
cwl7   wl7   0 18f
xc8   bl blb wl8   vdda vss vdda vss ns_cell
xwl8   vss   vss wl8   vdda_wl vss wl_driver
cwl8   wl8   0 18f
xc9   bl blb wl9   vdda vss vdda vss ns_cell
xwl9   vss   vss wl9   vdda_wl vss wl_driver
cwl9   wl9   0 18f
xc10  bl blb wl10  vdda vss vdda vss ns_cell
xwl10  vss   vss wl10  vdda_wl vss wl_driver
cwl10  wl10  0 18f
xc11  bl blb wl11  vdda vss vdda vss ns_cell
xwl11  vss   vss wl11  vdda_wl vss wl_driver
cwl11  wl11  0 18f
xc12  bl blb wl12  vdda vss vdda vss ns_cell
xwl12  vss   vss wl12  vdda_wl vss wl_driver
cwl12  wl12  0 18f
xc13  bl blb wl13  vdda vss vdda vss ns_cell
xwl13  vss   vss wl13  vdda_wl vss wl_driver
cwl13  wl13  0 18f
xc14  bl blb wl14  vdda vss vdda vss ns_cell
xwl14  vss   vss wl14  vdda_wl vss wl_driver
cwl14  wl14  0 18f
xc15  bl blb wl15  vdda vss vdda vss ns_cell
xwl15  vss   vss wl15  vdda_wl vss wl_driver
cwl15  wl15  0 18f
cbl  bl  0 20f
cblb blb 0 20f

xpre bl blb pre_n blclamp vdda vss precharge
xsa  bl blb sae q vdda vss sense_amp
xq   q_load q vdd vss sg13g2_buf_1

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
.meas tran t_sel3  when v(sel3)='vdd/2' rise=1
.meas tran t_wl3   when v(wl3)='vdd/2'  rise=1
.meas tran t_sae3  when v(sae)='vdd/2'  rise=1
.meas tran t_q_one when v(q)='vdd/2'    rise=1
.meas tran sel_to_wl_ps param='1e12*(t_wl3 - t_sel3)'
.meas tran sae_to_q_ps  param='1e12*(t_q_one - t_sae3)'
* the read and the precharge that restores its bitline
.meas tran read_charge integ i(vvdda) from=2n to=14n
.meas tran wordline_charge integ i(vwl) from=2n to=14n
.meas tran read_charge_pc param='-1e12*read_charge'
.meas tran wordline_charge_pc param='1e12*wordline_charge'
.meas tran q_one find v(q) at=13.9n
.meas tran errors param='(q_one < vdd/2)'

.end
