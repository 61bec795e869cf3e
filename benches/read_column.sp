read_column: one column of 16 noise-sensitive cells, precharge, drivers, sense amplifier
* ------------------------------------------------------------------------------
* read_column.sp : read of a stored 1 and a stored 0 through one column
* ------------------------------------------------------------------------------
.include ../circuits/ns_cell.spice
.include ../circuits/precharge.spice
.include ../circuits/wl_driver.spice
.include ../circuits/sense_amp.spice
.include ../circuits/sae_timer.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
* The sense enable runs in the clocked test mode unless clocked=0, and SAE
* rises sae_delay after the select of each row. A pulse of pulse_width on row
* 4's select, as WL_EN falls after the row 3 read, is off unless pulse_on=1.
.param sae_delay=5n pulse_on=0 pulse_width=150p clocked=1
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdd}
vvss  vss  0 0

* ------------------------------------------------------------------------------
* Controls through always-on kit buffers
* ------------------------------------------------------------------------------
* Row 3 (stored 1) is read, then row 10 (stored 0). Precharge and the bitline
* clamps are checked after both reads.
vpre   pre_n_in 0 pwl(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd} 22n {vdd} 22.1n 0
+                  33n 0 33.1n {vdd})
vsel3  sel3_in  0 pwl(0 0 2.5n 0 2.6n {vdd} 8.5n {vdd} 8.6n 0)
vsel10 sel10_in 0 pwl(0 0 14.5n 0 14.6n {vdd} 20.5n {vdd} 20.6n 0)
vsae   sae_in   0 pwl(0 0 {2.5n+sae_delay} 0 {2.6n+sae_delay} {vdd} 9.5n {vdd} 9.6n 0
+                  {14.5n+sae_delay} 0 {14.6n+sae_delay} {vdd} 21.5n {vdd} 21.6n 0)
vsel4  sel4_in  0 pwl(0 0 8.6n 0 8.62n {pulse_on*vdd} {8.62n+pulse_width} {pulse_on*vdd} {8.64n+pulse_width} 0)
verase erase_in 0 pwl(0 0 33.5n 0 33.6n {vdd})
vwlen  wl_en_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 8.5n {vdd} 8.6n 0 14.5n 0 14.6n {vdd} 20.5n {vdd} 20.6n 0)
vmode  mode_in  0 {clocked*vdd}
xbpre   pre_n pre_n_in vdd vss sg13g2_buf_1
xbsel3  sel3  sel3_in  vdd vss sg13g2_buf_1
xbsel4  sel4  sel4_in  vdd vss sg13g2_buf_1
xbsel10 sel10 sel10_in vdd vss sg13g2_buf_1
xbsae   sae   sae_in   vdd vss sg13g2_buf_1
xberase erase erase_in vdd vss sg13g2_buf_1
xbwlen  wl_en wl_en_in vdd vss sg13g2_buf_1
xbmode  sae_clocked mode_in vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* VDDC on VDDA and VSSC on VSS for this bench; 18 fF stands in for the rest
* of each wordline. ERASE reaches the bitline clamps only. With the cells
* powered, erased wordlines would make 16 cells source current into the
* clamps, which no clamp of this size holds under 10 mV.
xc0   bl blb wl0   vdda vss vdda vss ns_cell
xwl0   vss   vss   wl0   vdda vss wl_driver
cwl0   wl0   0 18f
xc1   bl blb wl1   vdda vss vdda vss ns_cell
xwl1   vss   vss   wl1   vdda vss wl_driver
cwl1   wl1   0 18f
xc2   bl blb wl2   vdda vss vdda vss ns_cell
xwl2   vss   vss   wl2   vdda vss wl_driver
cwl2   wl2   0 18f
xc3   bl blb wl3   vdda vss vdda vss ns_cell
xwl3   sel3  vss   wl3   vdda vss wl_driver
cwl3   wl3   0 18f
xc4   bl blb wl4   vdda vss vdda vss ns_cell
xwl4   sel4  vss   wl4   vdda vss wl_driver
cwl4   wl4   0 18f
xc5   bl blb wl5   vdda vss vdda vss ns_cell
xwl5   vss   vss   wl5   vdda vss wl_driver
cwl5   wl5   0 18f
xc6   bl blb wl6   vdda vss vdda vss ns_cell
xwl6   vss   vss   wl6   vdda vss wl_driver
cwl6   wl6   0 18f
xc7   bl blb wl7   vdda vss vdda vss ns_cell
xwl7   vss   vss   wl7   vdda vss wl_driver
cwl7   wl7   0 18f
xc8   bl blb wl8   vdda vss vdda vss ns_cell
xwl8   vss   vss   wl8   vdda vss wl_driver
cwl8   wl8   0 18f
xc9   bl blb wl9   vdda vss vdda vss ns_cell
xwl9   vss   vss   wl9   vdda vss wl_driver
cwl9   wl9   0 18f
xc10  bl blb wl10  vdda vss vdda vss ns_cell
xwl10  sel10 vss   wl10  vdda vss wl_driver
cwl10  wl10  0 18f
xc11  bl blb wl11  vdda vss vdda vss ns_cell
xwl11  vss   vss   wl11  vdda vss wl_driver
cwl11  wl11  0 18f
xc12  bl blb wl12  vdda vss vdda vss ns_cell
xwl12  vss   vss   wl12  vdda vss wl_driver
cwl12  wl12  0 18f
xc13  bl blb wl13  vdda vss vdda vss ns_cell
xwl13  vss   vss   wl13  vdda vss wl_driver
cwl13  wl13  0 18f
xc14  bl blb wl14  vdda vss vdda vss ns_cell
xwl14  vss   vss   wl14  vdda vss wl_driver
cwl14  wl14  0 18f
xc15  bl blb wl15  vdda vss vdda vss ns_cell
xwl15  vss   vss   wl15  vdda vss wl_driver
cwl15  wl15  0 18f
cbl  bl  0 20f
cblb blb 0 20f

xpre bl blb pre_n erase vdda vss precharge
xtimer wl_en sae sae_clocked sae_t vdda vss sae_timer
xsa  bl blb sae_t q vdda vss sense_amp
xq   q_load q vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Stored states
* ------------------------------------------------------------------------------
* odd rows hold 1 (q high), even rows 0; Q starts low so that both reads move it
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

* ------------------------------------------------------------------------------
* Checks (bench only)
* ------------------------------------------------------------------------------
* cells whose state differs from the stored pattern
bflips flipped 0 v =
+ u(v(xc0.q)-vdd/2) + u(vdd/2-v(xc1.q)) + u(v(xc2.q)-vdd/2) + u(vdd/2-v(xc3.q)) +
+ u(v(xc4.q)-vdd/2) + u(vdd/2-v(xc5.q)) + u(v(xc6.q)-vdd/2) + u(vdd/2-v(xc7.q)) +
+ u(v(xc8.q)-vdd/2) + u(vdd/2-v(xc9.q)) + u(v(xc10.q)-vdd/2) + u(vdd/2-v(xc11.q)) +
+ u(v(xc12.q)-vdd/2) + u(vdd/2-v(xc13.q)) + u(v(xc14.q)-vdd/2) + u(vdd/2-v(xc15.q))

.tran 5p 44n 0 10p

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.meas tran wl_q_one  trig v(wl3)  val='vdd/2' rise=1 targ v(q) val='vdd/2' rise=1
.meas tran wl_q_zero trig v(wl10) val='vdd/2' rise=1 targ v(q) val='vdd/2' td=14n fall=1
.meas tran wl_to_q_ps param='1e12*max(wl_q_one, wl_q_zero)'

* wordline to SAE and the bitline split that SAE sees
.meas tran t_wl3   when v(wl3)='vdd/2'  rise=1
.meas tran t_wl10  when v(wl10)='vdd/2' rise=1
.meas tran t_sae3  when v(sae_t)='vdd/2'  rise=1
.meas tran t_sae10 when v(sae_t)='vdd/2'  rise=2
.meas tran wl_to_sae_ps param='1e12*min(t_sae3 - t_wl3, t_sae10 - t_wl10)'
.meas tran split_one  find par('v(bl)-v(blb)') when v(sae_t)='vdd/2' rise=1
.meas tran split_zero find par('v(bl)-v(blb)') when v(sae_t)='vdd/2' rise=2
.meas tran split_mv param='1000*min(split_one, -split_zero)'

* row 4's wordline above half supply, with pulse_on=1
.meas tran wl4_max max v(wl4) from=8n to=10n
.meas tran wl4_peak param='wl4_max'

* Q after each SAE fall
.meas tran q_one  find v(q) at=9.9n
.meas tran q_zero find v(q) at=21.9n
.meas tran errors param='(q_one < vdd/2) + (q_zero > vdd/2)'
.meas tran flips find v(flipped) at=25n

* bitlines 10 ns after precharge, then 10 ns after ERASE with PRE_N high
.meas tran bl_pre  find v(bl)  at=32n
.meas tran blb_pre find v(blb) at=32n
.meas tran precharge_mv param='1000*abs(bl_pre - blb_pre)'
.meas tran bl_erase  find v(bl)  at=43.5n
.meas tran blb_erase find v(blb) at=43.5n
.meas tran erase_mv param='1000*max(bl_erase, blb_erase)'

.end
