array_read: two opposite rows of the extracted array_core read through schematic periphery
* ------------------------------------------------------------------------------
* array_read.sp : read of a checkerboard row and its complement
* ------------------------------------------------------------------------------
.include ../circuits/precharge.spice
.include ../circuits/wl_driver.spice
.include ../circuits/sense_amp.spice
.include ../circuits/row_decoder.spice
.include ../circuits/sae_timer.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
* KLU factors the extracted array's matrix faster than Sparse 1.3, with the
* same figures.
.option method=gear reltol=1e-4 klu

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
vvdda   vdd vdda 0
vvss    vss 0 0

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
* Row 5 is read first, then row 10, 12 ns later, in the product's read mode:
* WL_EN through the row decoder and the sense enable self-timed. The address
* moves 3 ns after WL_EN falls. The sequencer's half-cycle SAE still toggles and
* must be ignored. PRE_N returns low once the reads have latched.
vpre    pre_n_in 0 pwl(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd} 22n {vdd} 22.1n 0)
vwlen   wl_en_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 8.5n {vdd} 8.6n 0 14.5n 0 14.6n {vdd} 20.5n {vdd} 20.6n 0)
va0     a0_in    0 pwl(0 {vdd} 11.5n {vdd} 11.6n 0)
va1     a1_in    0 pwl(0 0 11.5n 0 11.6n {vdd})
va2     a2_in    0 pwl(0 {vdd} 11.5n {vdd} 11.6n 0)
va3     a3_in    0 pwl(0 0 11.5n 0 11.6n {vdd})
vsae    sae_in   0 pwl(0 0 7.5n 0 7.6n {vdd} 9.5n {vdd} 9.6n 0 19.5n 0 19.6n {vdd} 21.5n {vdd} 21.6n 0)
vmode   mode_in  0 0
verase  erase_in 0 0
vstackp stack_p_in 0 0
vstackn stack_n_in 0 {vdd}
vhold   hold_in  0 0
xbpre    pre_n   pre_n_in   vdd vss sg13g2_buf_8
xbsae    sae     sae_in     vdd vss sg13g2_buf_8
xbwlen   wl_en   wl_en_in   vdd vss sg13g2_buf_2
xba0     a0      a0_in      vdd vss sg13g2_buf_1
xba1     a1      a1_in      vdd vss sg13g2_buf_1
xba2     a2      a2_in      vdd vss sg13g2_buf_1
xba3     a3      a3_in      vdd vss sg13g2_buf_1
xbmode   sae_clocked mode_in vdd vss sg13g2_buf_1
xberase  erase   erase_in   vdd vss sg13g2_buf_4
xbstackp stack_p stack_p_in vdd vss sg13g2_buf_4
xbstackn stack_n stack_n_in vdd vss sg13g2_buf_4
xbhold   hold    hold_in    vdd vss sg13g2_buf_4

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
xdut bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ stack_p stack_n hold vdda vss array_core

* ------------------------------------------------------------------------------
* Row select, wordline drivers and sense enable
* ------------------------------------------------------------------------------
xdec a0 a1 a2 a3 wl_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+    sel12 sel13 sel14 sel15 vdda vss row_decoder
xtimer wl_en sae sae_clocked sae_t vdda vss sae_timer
xwl0  sel0  erase wl0  vdda vss wl_driver
xwl1  sel1  erase wl1  vdda vss wl_driver
xwl2  sel2  erase wl2  vdda vss wl_driver
xwl3  sel3  erase wl3  vdda vss wl_driver
xwl4  sel4  erase wl4  vdda vss wl_driver
xwl5  sel5  erase wl5  vdda vss wl_driver
xwl6  sel6  erase wl6  vdda vss wl_driver
xwl7  sel7  erase wl7  vdda vss wl_driver
xwl8  sel8  erase wl8  vdda vss wl_driver
xwl9  sel9  erase wl9  vdda vss wl_driver
xwl10 sel10 erase wl10 vdda vss wl_driver
xwl11 sel11 erase wl11 vdda vss wl_driver
xwl12 sel12 erase wl12 vdda vss wl_driver
xwl13 sel13 erase wl13 vdda vss wl_driver
xwl14 sel14 erase wl14 vdda vss wl_driver
xwl15 sel15 erase wl15 vdda vss wl_driver

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------
xpre0  bl0  blb0  pre_n erase vdda vss precharge
xsa0   bl0  blb0  sae_t q0  vdda vss sense_amp
xq0    q_load0  q0  vdd vss sg13g2_buf_1
xpre1  bl1  blb1  pre_n erase vdda vss precharge
xsa1   bl1  blb1  sae_t q1  vdda vss sense_amp
xq1    q_load1  q1  vdd vss sg13g2_buf_1
xpre2  bl2  blb2  pre_n erase vdda vss precharge
xsa2   bl2  blb2  sae_t q2  vdda vss sense_amp
xq2    q_load2  q2  vdd vss sg13g2_buf_1
xpre3  bl3  blb3  pre_n erase vdda vss precharge
xsa3   bl3  blb3  sae_t q3  vdda vss sense_amp
xq3    q_load3  q3  vdd vss sg13g2_buf_1
xpre4  bl4  blb4  pre_n erase vdda vss precharge
xsa4   bl4  blb4  sae_t q4  vdda vss sense_amp
xq4    q_load4  q4  vdd vss sg13g2_buf_1
xpre5  bl5  blb5  pre_n erase vdda vss precharge
xsa5   bl5  blb5  sae_t q5  vdda vss sense_amp
xq5    q_load5  q5  vdd vss sg13g2_buf_1
xpre6  bl6  blb6  pre_n erase vdda vss precharge
xsa6   bl6  blb6  sae_t q6  vdda vss sense_amp
xq6    q_load6  q6  vdd vss sg13g2_buf_1
xpre7  bl7  blb7  pre_n erase vdda vss precharge
xsa7   bl7  blb7  sae_t q7  vdda vss sense_amp
xq7    q_load7  q7  vdd vss sg13g2_buf_1
xpre8  bl8  blb8  pre_n erase vdda vss precharge
xsa8   bl8  blb8  sae_t q8  vdda vss sense_amp
xq8    q_load8  q8  vdd vss sg13g2_buf_1
xpre9  bl9  blb9  pre_n erase vdda vss precharge
xsa9   bl9  blb9  sae_t q9  vdda vss sense_amp
xq9    q_load9  q9  vdd vss sg13g2_buf_1
xpre10 bl10 blb10 pre_n erase vdda vss precharge
xsa10  bl10 blb10 sae_t q10 vdda vss sense_amp
xq10   q_load10 q10 vdd vss sg13g2_buf_1
xpre11 bl11 blb11 pre_n erase vdda vss precharge
xsa11  bl11 blb11 sae_t q11 vdda vss sense_amp
xq11   q_load11 q11 vdd vss sg13g2_buf_1
xpre12 bl12 blb12 pre_n erase vdda vss precharge
xsa12  bl12 blb12 sae_t q12 vdda vss sense_amp
xq12   q_load12 q12 vdd vss sg13g2_buf_1
xpre13 bl13 blb13 pre_n erase vdda vss precharge
xsa13  bl13 blb13 sae_t q13 vdda vss sense_amp
xq13   q_load13 q13 vdd vss sg13g2_buf_1
xpre14 bl14 blb14 pre_n erase vdda vss precharge
xsa14  bl14 blb14 sae_t q14 vdda vss sense_amp
xq14   q_load14 q14 vdd vss sg13g2_buf_1
xpre15 bl15 blb15 pre_n erase vdda vss precharge
xsa15  bl15 blb15 sae_t q15 vdda vss sense_amp
xq15   q_load15 q15 vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Stored states
* ------------------------------------------------------------------------------
* checkerboard: q is high where row + column is even, so rows 5 and 10 are
* complements and every column reads a one and a zero
.ic v(xdut.xr0c0.q)={vdd} v(xdut.xr0c0.qb)=0
+ v(xdut.xr0c1.q)=0 v(xdut.xr0c1.qb)={vdd}
+ v(xdut.xr0c2.q)={vdd} v(xdut.xr0c2.qb)=0
+ v(xdut.xr0c3.q)=0 v(xdut.xr0c3.qb)={vdd}
+ v(xdut.xr0c4.q)={vdd} v(xdut.xr0c4.qb)=0
+ v(xdut.xr0c5.q)=0 v(xdut.xr0c5.qb)={vdd}
+ v(xdut.xr0c6.q)={vdd} v(xdut.xr0c6.qb)=0
+ v(xdut.xr0c7.q)=0 v(xdut.xr0c7.qb)={vdd}
+ v(xdut.xr0c8.q)={vdd} v(xdut.xr0c8.qb)=0
+ v(xdut.xr0c9.q)=0 v(xdut.xr0c9.qb)={vdd}
+ v(xdut.xr0c10.q)={vdd} v(xdut.xr0c10.qb)=0
+ v(xdut.xr0c11.q)=0 v(xdut.xr0c11.qb)={vdd}
+ v(xdut.xr0c12.q)={vdd} v(xdut.xr0c12.qb)=0
+ v(xdut.xr0c13.q)=0 v(xdut.xr0c13.qb)={vdd}
+ v(xdut.xr0c14.q)={vdd} v(xdut.xr0c14.qb)=0
+ v(xdut.xr0c15.q)=0 v(xdut.xr0c15.qb)={vdd}
.ic v(xdut.xr1c0.q)=0 v(xdut.xr1c0.qb)={vdd}
+ v(xdut.xr1c1.q)={vdd} v(xdut.xr1c1.qb)=0
+ v(xdut.xr1c2.q)=0 v(xdut.xr1c2.qb)={vdd}
+ v(xdut.xr1c3.q)={vdd} v(xdut.xr1c3.qb)=0
+ v(xdut.xr1c4.q)=0 v(xdut.xr1c4.qb)={vdd}
+ v(xdut.xr1c5.q)={vdd} v(xdut.xr1c5.qb)=0
+ v(xdut.xr1c6.q)=0 v(xdut.xr1c6.qb)={vdd}
+ v(xdut.xr1c7.q)={vdd} v(xdut.xr1c7.qb)=0
+ v(xdut.xr1c8.q)=0 v(xdut.xr1c8.qb)={vdd}
+ v(xdut.xr1c9.q)={vdd} v(xdut.xr1c9.qb)=0
+ v(xdut.xr1c10.q)=0 v(xdut.xr1c10.qb)={vdd}
+ v(xdut.xr1c11.q)={vdd} v(xdut.xr1c11.qb)=0
+ v(xdut.xr1c12.q)=0 v(xdut.xr1c12.qb)={vdd}
+ v(xdut.xr1c13.q)={vdd} v(xdut.xr1c13.qb)=0
+ v(xdut.xr1c14.q)=0 v(xdut.xr1c14.qb)={vdd}
+ v(xdut.xr1c15.q)={vdd} v(xdut.xr1c15.qb)=0
.ic v(xdut.xr2c0.q)={vdd} v(xdut.xr2c0.qb)=0
+ v(xdut.xr2c1.q)=0 v(xdut.xr2c1.qb)={vdd}
+ v(xdut.xr2c2.q)={vdd} v(xdut.xr2c2.qb)=0
+ v(xdut.xr2c3.q)=0 v(xdut.xr2c3.qb)={vdd}
+ v(xdut.xr2c4.q)={vdd} v(xdut.xr2c4.qb)=0
+ v(xdut.xr2c5.q)=0 v(xdut.xr2c5.qb)={vdd}
+ v(xdut.xr2c6.q)={vdd} v(xdut.xr2c6.qb)=0
+ v(xdut.xr2c7.q)=0 v(xdut.xr2c7.qb)={vdd}
+ v(xdut.xr2c8.q)={vdd} v(xdut.xr2c8.qb)=0
+ v(xdut.xr2c9.q)=0 v(xdut.xr2c9.qb)={vdd}
+ v(xdut.xr2c10.q)={vdd} v(xdut.xr2c10.qb)=0
+ v(xdut.xr2c11.q)=0 v(xdut.xr2c11.qb)={vdd}
+ v(xdut.xr2c12.q)={vdd} v(xdut.xr2c12.qb)=0
+ v(xdut.xr2c13.q)=0 v(xdut.xr2c13.qb)={vdd}
+ v(xdut.xr2c14.q)={vdd} v(xdut.xr2c14.qb)=0
+ v(xdut.xr2c15.q)=0 v(xdut.xr2c15.qb)={vdd}
.ic v(xdut.xr3c0.q)=0 v(xdut.xr3c0.qb)={vdd}
+ v(xdut.xr3c1.q)={vdd} v(xdut.xr3c1.qb)=0
+ v(xdut.xr3c2.q)=0 v(xdut.xr3c2.qb)={vdd}
+ v(xdut.xr3c3.q)={vdd} v(xdut.xr3c3.qb)=0
+ v(xdut.xr3c4.q)=0 v(xdut.xr3c4.qb)={vdd}
+ v(xdut.xr3c5.q)={vdd} v(xdut.xr3c5.qb)=0
+ v(xdut.xr3c6.q)=0 v(xdut.xr3c6.qb)={vdd}
+ v(xdut.xr3c7.q)={vdd} v(xdut.xr3c7.qb)=0
+ v(xdut.xr3c8.q)=0 v(xdut.xr3c8.qb)={vdd}
+ v(xdut.xr3c9.q)={vdd} v(xdut.xr3c9.qb)=0
+ v(xdut.xr3c10.q)=0 v(xdut.xr3c10.qb)={vdd}
+ v(xdut.xr3c11.q)={vdd} v(xdut.xr3c11.qb)=0
+ v(xdut.xr3c12.q)=0 v(xdut.xr3c12.qb)={vdd}
+ v(xdut.xr3c13.q)={vdd} v(xdut.xr3c13.qb)=0
+ v(xdut.xr3c14.q)=0 v(xdut.xr3c14.qb)={vdd}
+ v(xdut.xr3c15.q)={vdd} v(xdut.xr3c15.qb)=0
.ic v(xdut.xr4c0.q)={vdd} v(xdut.xr4c0.qb)=0
+ v(xdut.xr4c1.q)=0 v(xdut.xr4c1.qb)={vdd}
+ v(xdut.xr4c2.q)={vdd} v(xdut.xr4c2.qb)=0
+ v(xdut.xr4c3.q)=0 v(xdut.xr4c3.qb)={vdd}
+ v(xdut.xr4c4.q)={vdd} v(xdut.xr4c4.qb)=0
+ v(xdut.xr4c5.q)=0 v(xdut.xr4c5.qb)={vdd}
+ v(xdut.xr4c6.q)={vdd} v(xdut.xr4c6.qb)=0
+ v(xdut.xr4c7.q)=0 v(xdut.xr4c7.qb)={vdd}
+ v(xdut.xr4c8.q)={vdd} v(xdut.xr4c8.qb)=0
+ v(xdut.xr4c9.q)=0 v(xdut.xr4c9.qb)={vdd}
+ v(xdut.xr4c10.q)={vdd} v(xdut.xr4c10.qb)=0
+ v(xdut.xr4c11.q)=0 v(xdut.xr4c11.qb)={vdd}
+ v(xdut.xr4c12.q)={vdd} v(xdut.xr4c12.qb)=0
+ v(xdut.xr4c13.q)=0 v(xdut.xr4c13.qb)={vdd}
+ v(xdut.xr4c14.q)={vdd} v(xdut.xr4c14.qb)=0
+ v(xdut.xr4c15.q)=0 v(xdut.xr4c15.qb)={vdd}
.ic v(xdut.xr5c0.q)=0 v(xdut.xr5c0.qb)={vdd}
+ v(xdut.xr5c1.q)={vdd} v(xdut.xr5c1.qb)=0
+ v(xdut.xr5c2.q)=0 v(xdut.xr5c2.qb)={vdd}
+ v(xdut.xr5c3.q)={vdd} v(xdut.xr5c3.qb)=0
+ v(xdut.xr5c4.q)=0 v(xdut.xr5c4.qb)={vdd}
+ v(xdut.xr5c5.q)={vdd} v(xdut.xr5c5.qb)=0
+ v(xdut.xr5c6.q)=0 v(xdut.xr5c6.qb)={vdd}
+ v(xdut.xr5c7.q)={vdd} v(xdut.xr5c7.qb)=0
+ v(xdut.xr5c8.q)=0 v(xdut.xr5c8.qb)={vdd}
+ v(xdut.xr5c9.q)={vdd} v(xdut.xr5c9.qb)=0
+ v(xdut.xr5c10.q)=0 v(xdut.xr5c10.qb)={vdd}
+ v(xdut.xr5c11.q)={vdd} v(xdut.xr5c11.qb)=0
+ v(xdut.xr5c12.q)=0 v(xdut.xr5c12.qb)={vdd}
+ v(xdut.xr5c13.q)={vdd} v(xdut.xr5c13.qb)=0
+ v(xdut.xr5c14.q)=0 v(xdut.xr5c14.qb)={vdd}
+ v(xdut.xr5c15.q)={vdd} v(xdut.xr5c15.qb)=0
.ic v(xdut.xr6c0.q)={vdd} v(xdut.xr6c0.qb)=0
+ v(xdut.xr6c1.q)=0 v(xdut.xr6c1.qb)={vdd}
+ v(xdut.xr6c2.q)={vdd} v(xdut.xr6c2.qb)=0
+ v(xdut.xr6c3.q)=0 v(xdut.xr6c3.qb)={vdd}
+ v(xdut.xr6c4.q)={vdd} v(xdut.xr6c4.qb)=0
+ v(xdut.xr6c5.q)=0 v(xdut.xr6c5.qb)={vdd}
+ v(xdut.xr6c6.q)={vdd} v(xdut.xr6c6.qb)=0
+ v(xdut.xr6c7.q)=0 v(xdut.xr6c7.qb)={vdd}
+ v(xdut.xr6c8.q)={vdd} v(xdut.xr6c8.qb)=0
+ v(xdut.xr6c9.q)=0 v(xdut.xr6c9.qb)={vdd}
+ v(xdut.xr6c10.q)={vdd} v(xdut.xr6c10.qb)=0
+ v(xdut.xr6c11.q)=0 v(xdut.xr6c11.qb)={vdd}
+ v(xdut.xr6c12.q)={vdd} v(xdut.xr6c12.qb)=0
+ v(xdut.xr6c13.q)=0 v(xdut.xr6c13.qb)={vdd}
+ v(xdut.xr6c14.q)={vdd} v(xdut.xr6c14.qb)=0
+ v(xdut.xr6c15.q)=0 v(xdut.xr6c15.qb)={vdd}
.ic v(xdut.xr7c0.q)=0 v(xdut.xr7c0.qb)={vdd}
+ v(xdut.xr7c1.q)={vdd} v(xdut.xr7c1.qb)=0
+ v(xdut.xr7c2.q)=0 v(xdut.xr7c2.qb)={vdd}
+ v(xdut.xr7c3.q)={vdd} v(xdut.xr7c3.qb)=0
+ v(xdut.xr7c4.q)=0 v(xdut.xr7c4.qb)={vdd}
+ v(xdut.xr7c5.q)={vdd} v(xdut.xr7c5.qb)=0
+ v(xdut.xr7c6.q)=0 v(xdut.xr7c6.qb)={vdd}
+ v(xdut.xr7c7.q)={vdd} v(xdut.xr7c7.qb)=0
+ v(xdut.xr7c8.q)=0 v(xdut.xr7c8.qb)={vdd}
+ v(xdut.xr7c9.q)={vdd} v(xdut.xr7c9.qb)=0
+ v(xdut.xr7c10.q)=0 v(xdut.xr7c10.qb)={vdd}
+ v(xdut.xr7c11.q)={vdd} v(xdut.xr7c11.qb)=0
+ v(xdut.xr7c12.q)=0 v(xdut.xr7c12.qb)={vdd}
+ v(xdut.xr7c13.q)={vdd} v(xdut.xr7c13.qb)=0
+ v(xdut.xr7c14.q)=0 v(xdut.xr7c14.qb)={vdd}
+ v(xdut.xr7c15.q)={vdd} v(xdut.xr7c15.qb)=0
.ic v(xdut.xr8c0.q)={vdd} v(xdut.xr8c0.qb)=0
+ v(xdut.xr8c1.q)=0 v(xdut.xr8c1.qb)={vdd}
+ v(xdut.xr8c2.q)={vdd} v(xdut.xr8c2.qb)=0
+ v(xdut.xr8c3.q)=0 v(xdut.xr8c3.qb)={vdd}
+ v(xdut.xr8c4.q)={vdd} v(xdut.xr8c4.qb)=0
+ v(xdut.xr8c5.q)=0 v(xdut.xr8c5.qb)={vdd}
+ v(xdut.xr8c6.q)={vdd} v(xdut.xr8c6.qb)=0
+ v(xdut.xr8c7.q)=0 v(xdut.xr8c7.qb)={vdd}
+ v(xdut.xr8c8.q)={vdd} v(xdut.xr8c8.qb)=0
+ v(xdut.xr8c9.q)=0 v(xdut.xr8c9.qb)={vdd}
+ v(xdut.xr8c10.q)={vdd} v(xdut.xr8c10.qb)=0
+ v(xdut.xr8c11.q)=0 v(xdut.xr8c11.qb)={vdd}
+ v(xdut.xr8c12.q)={vdd} v(xdut.xr8c12.qb)=0
+ v(xdut.xr8c13.q)=0 v(xdut.xr8c13.qb)={vdd}
+ v(xdut.xr8c14.q)={vdd} v(xdut.xr8c14.qb)=0
+ v(xdut.xr8c15.q)=0 v(xdut.xr8c15.qb)={vdd}
.ic v(xdut.xr9c0.q)=0 v(xdut.xr9c0.qb)={vdd}
+ v(xdut.xr9c1.q)={vdd} v(xdut.xr9c1.qb)=0
+ v(xdut.xr9c2.q)=0 v(xdut.xr9c2.qb)={vdd}
+ v(xdut.xr9c3.q)={vdd} v(xdut.xr9c3.qb)=0
+ v(xdut.xr9c4.q)=0 v(xdut.xr9c4.qb)={vdd}
+ v(xdut.xr9c5.q)={vdd} v(xdut.xr9c5.qb)=0
+ v(xdut.xr9c6.q)=0 v(xdut.xr9c6.qb)={vdd}
+ v(xdut.xr9c7.q)={vdd} v(xdut.xr9c7.qb)=0
+ v(xdut.xr9c8.q)=0 v(xdut.xr9c8.qb)={vdd}
+ v(xdut.xr9c9.q)={vdd} v(xdut.xr9c9.qb)=0
+ v(xdut.xr9c10.q)=0 v(xdut.xr9c10.qb)={vdd}
+ v(xdut.xr9c11.q)={vdd} v(xdut.xr9c11.qb)=0
+ v(xdut.xr9c12.q)=0 v(xdut.xr9c12.qb)={vdd}
+ v(xdut.xr9c13.q)={vdd} v(xdut.xr9c13.qb)=0
+ v(xdut.xr9c14.q)=0 v(xdut.xr9c14.qb)={vdd}
+ v(xdut.xr9c15.q)={vdd} v(xdut.xr9c15.qb)=0
.ic v(xdut.xr10c0.q)={vdd} v(xdut.xr10c0.qb)=0
+ v(xdut.xr10c1.q)=0 v(xdut.xr10c1.qb)={vdd}
+ v(xdut.xr10c2.q)={vdd} v(xdut.xr10c2.qb)=0
+ v(xdut.xr10c3.q)=0 v(xdut.xr10c3.qb)={vdd}
+ v(xdut.xr10c4.q)={vdd} v(xdut.xr10c4.qb)=0
+ v(xdut.xr10c5.q)=0 v(xdut.xr10c5.qb)={vdd}
+ v(xdut.xr10c6.q)={vdd} v(xdut.xr10c6.qb)=0
+ v(xdut.xr10c7.q)=0 v(xdut.xr10c7.qb)={vdd}
+ v(xdut.xr10c8.q)={vdd} v(xdut.xr10c8.qb)=0
+ v(xdut.xr10c9.q)=0 v(xdut.xr10c9.qb)={vdd}
+ v(xdut.xr10c10.q)={vdd} v(xdut.xr10c10.qb)=0
+ v(xdut.xr10c11.q)=0 v(xdut.xr10c11.qb)={vdd}
+ v(xdut.xr10c12.q)={vdd} v(xdut.xr10c12.qb)=0
+ v(xdut.xr10c13.q)=0 v(xdut.xr10c13.qb)={vdd}
+ v(xdut.xr10c14.q)={vdd} v(xdut.xr10c14.qb)=0
+ v(xdut.xr10c15.q)=0 v(xdut.xr10c15.qb)={vdd}
.ic v(xdut.xr11c0.q)=0 v(xdut.xr11c0.qb)={vdd}
+ v(xdut.xr11c1.q)={vdd} v(xdut.xr11c1.qb)=0
+ v(xdut.xr11c2.q)=0 v(xdut.xr11c2.qb)={vdd}
+ v(xdut.xr11c3.q)={vdd} v(xdut.xr11c3.qb)=0
+ v(xdut.xr11c4.q)=0 v(xdut.xr11c4.qb)={vdd}
+ v(xdut.xr11c5.q)={vdd} v(xdut.xr11c5.qb)=0
+ v(xdut.xr11c6.q)=0 v(xdut.xr11c6.qb)={vdd}
+ v(xdut.xr11c7.q)={vdd} v(xdut.xr11c7.qb)=0
+ v(xdut.xr11c8.q)=0 v(xdut.xr11c8.qb)={vdd}
+ v(xdut.xr11c9.q)={vdd} v(xdut.xr11c9.qb)=0
+ v(xdut.xr11c10.q)=0 v(xdut.xr11c10.qb)={vdd}
+ v(xdut.xr11c11.q)={vdd} v(xdut.xr11c11.qb)=0
+ v(xdut.xr11c12.q)=0 v(xdut.xr11c12.qb)={vdd}
+ v(xdut.xr11c13.q)={vdd} v(xdut.xr11c13.qb)=0
+ v(xdut.xr11c14.q)=0 v(xdut.xr11c14.qb)={vdd}
+ v(xdut.xr11c15.q)={vdd} v(xdut.xr11c15.qb)=0
.ic v(xdut.xr12c0.q)={vdd} v(xdut.xr12c0.qb)=0
+ v(xdut.xr12c1.q)=0 v(xdut.xr12c1.qb)={vdd}
+ v(xdut.xr12c2.q)={vdd} v(xdut.xr12c2.qb)=0
+ v(xdut.xr12c3.q)=0 v(xdut.xr12c3.qb)={vdd}
+ v(xdut.xr12c4.q)={vdd} v(xdut.xr12c4.qb)=0
+ v(xdut.xr12c5.q)=0 v(xdut.xr12c5.qb)={vdd}
+ v(xdut.xr12c6.q)={vdd} v(xdut.xr12c6.qb)=0
+ v(xdut.xr12c7.q)=0 v(xdut.xr12c7.qb)={vdd}
+ v(xdut.xr12c8.q)={vdd} v(xdut.xr12c8.qb)=0
+ v(xdut.xr12c9.q)=0 v(xdut.xr12c9.qb)={vdd}
+ v(xdut.xr12c10.q)={vdd} v(xdut.xr12c10.qb)=0
+ v(xdut.xr12c11.q)=0 v(xdut.xr12c11.qb)={vdd}
+ v(xdut.xr12c12.q)={vdd} v(xdut.xr12c12.qb)=0
+ v(xdut.xr12c13.q)=0 v(xdut.xr12c13.qb)={vdd}
+ v(xdut.xr12c14.q)={vdd} v(xdut.xr12c14.qb)=0
+ v(xdut.xr12c15.q)=0 v(xdut.xr12c15.qb)={vdd}
.ic v(xdut.xr13c0.q)=0 v(xdut.xr13c0.qb)={vdd}
+ v(xdut.xr13c1.q)={vdd} v(xdut.xr13c1.qb)=0
+ v(xdut.xr13c2.q)=0 v(xdut.xr13c2.qb)={vdd}
+ v(xdut.xr13c3.q)={vdd} v(xdut.xr13c3.qb)=0
+ v(xdut.xr13c4.q)=0 v(xdut.xr13c4.qb)={vdd}
+ v(xdut.xr13c5.q)={vdd} v(xdut.xr13c5.qb)=0
+ v(xdut.xr13c6.q)=0 v(xdut.xr13c6.qb)={vdd}
+ v(xdut.xr13c7.q)={vdd} v(xdut.xr13c7.qb)=0
+ v(xdut.xr13c8.q)=0 v(xdut.xr13c8.qb)={vdd}
+ v(xdut.xr13c9.q)={vdd} v(xdut.xr13c9.qb)=0
+ v(xdut.xr13c10.q)=0 v(xdut.xr13c10.qb)={vdd}
+ v(xdut.xr13c11.q)={vdd} v(xdut.xr13c11.qb)=0
+ v(xdut.xr13c12.q)=0 v(xdut.xr13c12.qb)={vdd}
+ v(xdut.xr13c13.q)={vdd} v(xdut.xr13c13.qb)=0
+ v(xdut.xr13c14.q)=0 v(xdut.xr13c14.qb)={vdd}
+ v(xdut.xr13c15.q)={vdd} v(xdut.xr13c15.qb)=0
.ic v(xdut.xr14c0.q)={vdd} v(xdut.xr14c0.qb)=0
+ v(xdut.xr14c1.q)=0 v(xdut.xr14c1.qb)={vdd}
+ v(xdut.xr14c2.q)={vdd} v(xdut.xr14c2.qb)=0
+ v(xdut.xr14c3.q)=0 v(xdut.xr14c3.qb)={vdd}
+ v(xdut.xr14c4.q)={vdd} v(xdut.xr14c4.qb)=0
+ v(xdut.xr14c5.q)=0 v(xdut.xr14c5.qb)={vdd}
+ v(xdut.xr14c6.q)={vdd} v(xdut.xr14c6.qb)=0
+ v(xdut.xr14c7.q)=0 v(xdut.xr14c7.qb)={vdd}
+ v(xdut.xr14c8.q)={vdd} v(xdut.xr14c8.qb)=0
+ v(xdut.xr14c9.q)=0 v(xdut.xr14c9.qb)={vdd}
+ v(xdut.xr14c10.q)={vdd} v(xdut.xr14c10.qb)=0
+ v(xdut.xr14c11.q)=0 v(xdut.xr14c11.qb)={vdd}
+ v(xdut.xr14c12.q)={vdd} v(xdut.xr14c12.qb)=0
+ v(xdut.xr14c13.q)=0 v(xdut.xr14c13.qb)={vdd}
+ v(xdut.xr14c14.q)={vdd} v(xdut.xr14c14.qb)=0
+ v(xdut.xr14c15.q)=0 v(xdut.xr14c15.qb)={vdd}
.ic v(xdut.xr15c0.q)=0 v(xdut.xr15c0.qb)={vdd}
+ v(xdut.xr15c1.q)={vdd} v(xdut.xr15c1.qb)=0
+ v(xdut.xr15c2.q)=0 v(xdut.xr15c2.qb)={vdd}
+ v(xdut.xr15c3.q)={vdd} v(xdut.xr15c3.qb)=0
+ v(xdut.xr15c4.q)=0 v(xdut.xr15c4.qb)={vdd}
+ v(xdut.xr15c5.q)={vdd} v(xdut.xr15c5.qb)=0
+ v(xdut.xr15c6.q)=0 v(xdut.xr15c6.qb)={vdd}
+ v(xdut.xr15c7.q)={vdd} v(xdut.xr15c7.qb)=0
+ v(xdut.xr15c8.q)=0 v(xdut.xr15c8.qb)={vdd}
+ v(xdut.xr15c9.q)={vdd} v(xdut.xr15c9.qb)=0
+ v(xdut.xr15c10.q)=0 v(xdut.xr15c10.qb)={vdd}
+ v(xdut.xr15c11.q)={vdd} v(xdut.xr15c11.qb)=0
+ v(xdut.xr15c12.q)=0 v(xdut.xr15c12.qb)={vdd}
+ v(xdut.xr15c13.q)={vdd} v(xdut.xr15c13.qb)=0
+ v(xdut.xr15c14.q)=0 v(xdut.xr15c14.qb)={vdd}
+ v(xdut.xr15c15.q)={vdd} v(xdut.xr15c15.qb)=0
* each amplifier starts on the opposite of its first read, so both reads move Q
.ic v(q0)={vdd} v(xsa0.qb)=0
.ic v(q1)=0 v(xsa1.qb)={vdd}
.ic v(q2)={vdd} v(xsa2.qb)=0
.ic v(q3)=0 v(xsa3.qb)={vdd}
.ic v(q4)={vdd} v(xsa4.qb)=0
.ic v(q5)=0 v(xsa5.qb)={vdd}
.ic v(q6)={vdd} v(xsa6.qb)=0
.ic v(q7)=0 v(xsa7.qb)={vdd}
.ic v(q8)={vdd} v(xsa8.qb)=0
.ic v(q9)=0 v(xsa9.qb)={vdd}
.ic v(q10)={vdd} v(xsa10.qb)=0
.ic v(q11)=0 v(xsa11.qb)={vdd}
.ic v(q12)={vdd} v(xsa12.qb)=0
.ic v(q13)=0 v(xsa13.qb)={vdd}
.ic v(q14)={vdd} v(xsa14.qb)=0
.ic v(q15)=0 v(xsa15.qb)={vdd}

* ------------------------------------------------------------------------------
* Checks (bench only)
* ------------------------------------------------------------------------------
* cells of each row that no longer hold their pattern
bflip0 flip0 0 v =
+ u(vdd/2-v(xdut.xr0c0.q)) + u(v(xdut.xr0c1.q)-vdd/2) + u(vdd/2-v(xdut.xr0c2.q)) + u(v(xdut.xr0c3.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr0c4.q)) + u(v(xdut.xr0c5.q)-vdd/2) + u(vdd/2-v(xdut.xr0c6.q)) + u(v(xdut.xr0c7.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr0c8.q)) + u(v(xdut.xr0c9.q)-vdd/2) + u(vdd/2-v(xdut.xr0c10.q)) + u(v(xdut.xr0c11.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr0c12.q)) + u(v(xdut.xr0c13.q)-vdd/2) + u(vdd/2-v(xdut.xr0c14.q)) + u(v(xdut.xr0c15.q)-vdd/2)
bflip1 flip1 0 v =
+ u(v(xdut.xr1c0.q)-vdd/2) + u(vdd/2-v(xdut.xr1c1.q)) + u(v(xdut.xr1c2.q)-vdd/2) + u(vdd/2-v(xdut.xr1c3.q)) +
+ u(v(xdut.xr1c4.q)-vdd/2) + u(vdd/2-v(xdut.xr1c5.q)) + u(v(xdut.xr1c6.q)-vdd/2) + u(vdd/2-v(xdut.xr1c7.q)) +
+ u(v(xdut.xr1c8.q)-vdd/2) + u(vdd/2-v(xdut.xr1c9.q)) + u(v(xdut.xr1c10.q)-vdd/2) + u(vdd/2-v(xdut.xr1c11.q)) +
+ u(v(xdut.xr1c12.q)-vdd/2) + u(vdd/2-v(xdut.xr1c13.q)) + u(v(xdut.xr1c14.q)-vdd/2) + u(vdd/2-v(xdut.xr1c15.q))
bflip2 flip2 0 v =
+ u(vdd/2-v(xdut.xr2c0.q)) + u(v(xdut.xr2c1.q)-vdd/2) + u(vdd/2-v(xdut.xr2c2.q)) + u(v(xdut.xr2c3.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr2c4.q)) + u(v(xdut.xr2c5.q)-vdd/2) + u(vdd/2-v(xdut.xr2c6.q)) + u(v(xdut.xr2c7.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr2c8.q)) + u(v(xdut.xr2c9.q)-vdd/2) + u(vdd/2-v(xdut.xr2c10.q)) + u(v(xdut.xr2c11.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr2c12.q)) + u(v(xdut.xr2c13.q)-vdd/2) + u(vdd/2-v(xdut.xr2c14.q)) + u(v(xdut.xr2c15.q)-vdd/2)
bflip3 flip3 0 v =
+ u(v(xdut.xr3c0.q)-vdd/2) + u(vdd/2-v(xdut.xr3c1.q)) + u(v(xdut.xr3c2.q)-vdd/2) + u(vdd/2-v(xdut.xr3c3.q)) +
+ u(v(xdut.xr3c4.q)-vdd/2) + u(vdd/2-v(xdut.xr3c5.q)) + u(v(xdut.xr3c6.q)-vdd/2) + u(vdd/2-v(xdut.xr3c7.q)) +
+ u(v(xdut.xr3c8.q)-vdd/2) + u(vdd/2-v(xdut.xr3c9.q)) + u(v(xdut.xr3c10.q)-vdd/2) + u(vdd/2-v(xdut.xr3c11.q)) +
+ u(v(xdut.xr3c12.q)-vdd/2) + u(vdd/2-v(xdut.xr3c13.q)) + u(v(xdut.xr3c14.q)-vdd/2) + u(vdd/2-v(xdut.xr3c15.q))
bflip4 flip4 0 v =
+ u(vdd/2-v(xdut.xr4c0.q)) + u(v(xdut.xr4c1.q)-vdd/2) + u(vdd/2-v(xdut.xr4c2.q)) + u(v(xdut.xr4c3.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr4c4.q)) + u(v(xdut.xr4c5.q)-vdd/2) + u(vdd/2-v(xdut.xr4c6.q)) + u(v(xdut.xr4c7.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr4c8.q)) + u(v(xdut.xr4c9.q)-vdd/2) + u(vdd/2-v(xdut.xr4c10.q)) + u(v(xdut.xr4c11.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr4c12.q)) + u(v(xdut.xr4c13.q)-vdd/2) + u(vdd/2-v(xdut.xr4c14.q)) + u(v(xdut.xr4c15.q)-vdd/2)
bflip5 flip5 0 v =
+ u(v(xdut.xr5c0.q)-vdd/2) + u(vdd/2-v(xdut.xr5c1.q)) + u(v(xdut.xr5c2.q)-vdd/2) + u(vdd/2-v(xdut.xr5c3.q)) +
+ u(v(xdut.xr5c4.q)-vdd/2) + u(vdd/2-v(xdut.xr5c5.q)) + u(v(xdut.xr5c6.q)-vdd/2) + u(vdd/2-v(xdut.xr5c7.q)) +
+ u(v(xdut.xr5c8.q)-vdd/2) + u(vdd/2-v(xdut.xr5c9.q)) + u(v(xdut.xr5c10.q)-vdd/2) + u(vdd/2-v(xdut.xr5c11.q)) +
+ u(v(xdut.xr5c12.q)-vdd/2) + u(vdd/2-v(xdut.xr5c13.q)) + u(v(xdut.xr5c14.q)-vdd/2) + u(vdd/2-v(xdut.xr5c15.q))
bflip6 flip6 0 v =
+ u(vdd/2-v(xdut.xr6c0.q)) + u(v(xdut.xr6c1.q)-vdd/2) + u(vdd/2-v(xdut.xr6c2.q)) + u(v(xdut.xr6c3.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr6c4.q)) + u(v(xdut.xr6c5.q)-vdd/2) + u(vdd/2-v(xdut.xr6c6.q)) + u(v(xdut.xr6c7.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr6c8.q)) + u(v(xdut.xr6c9.q)-vdd/2) + u(vdd/2-v(xdut.xr6c10.q)) + u(v(xdut.xr6c11.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr6c12.q)) + u(v(xdut.xr6c13.q)-vdd/2) + u(vdd/2-v(xdut.xr6c14.q)) + u(v(xdut.xr6c15.q)-vdd/2)
bflip7 flip7 0 v =
+ u(v(xdut.xr7c0.q)-vdd/2) + u(vdd/2-v(xdut.xr7c1.q)) + u(v(xdut.xr7c2.q)-vdd/2) + u(vdd/2-v(xdut.xr7c3.q)) +
+ u(v(xdut.xr7c4.q)-vdd/2) + u(vdd/2-v(xdut.xr7c5.q)) + u(v(xdut.xr7c6.q)-vdd/2) + u(vdd/2-v(xdut.xr7c7.q)) +
+ u(v(xdut.xr7c8.q)-vdd/2) + u(vdd/2-v(xdut.xr7c9.q)) + u(v(xdut.xr7c10.q)-vdd/2) + u(vdd/2-v(xdut.xr7c11.q)) +
+ u(v(xdut.xr7c12.q)-vdd/2) + u(vdd/2-v(xdut.xr7c13.q)) + u(v(xdut.xr7c14.q)-vdd/2) + u(vdd/2-v(xdut.xr7c15.q))
bflip8 flip8 0 v =
+ u(vdd/2-v(xdut.xr8c0.q)) + u(v(xdut.xr8c1.q)-vdd/2) + u(vdd/2-v(xdut.xr8c2.q)) + u(v(xdut.xr8c3.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr8c4.q)) + u(v(xdut.xr8c5.q)-vdd/2) + u(vdd/2-v(xdut.xr8c6.q)) + u(v(xdut.xr8c7.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr8c8.q)) + u(v(xdut.xr8c9.q)-vdd/2) + u(vdd/2-v(xdut.xr8c10.q)) + u(v(xdut.xr8c11.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr8c12.q)) + u(v(xdut.xr8c13.q)-vdd/2) + u(vdd/2-v(xdut.xr8c14.q)) + u(v(xdut.xr8c15.q)-vdd/2)
bflip9 flip9 0 v =
+ u(v(xdut.xr9c0.q)-vdd/2) + u(vdd/2-v(xdut.xr9c1.q)) + u(v(xdut.xr9c2.q)-vdd/2) + u(vdd/2-v(xdut.xr9c3.q)) +
+ u(v(xdut.xr9c4.q)-vdd/2) + u(vdd/2-v(xdut.xr9c5.q)) + u(v(xdut.xr9c6.q)-vdd/2) + u(vdd/2-v(xdut.xr9c7.q)) +
+ u(v(xdut.xr9c8.q)-vdd/2) + u(vdd/2-v(xdut.xr9c9.q)) + u(v(xdut.xr9c10.q)-vdd/2) + u(vdd/2-v(xdut.xr9c11.q)) +
+ u(v(xdut.xr9c12.q)-vdd/2) + u(vdd/2-v(xdut.xr9c13.q)) + u(v(xdut.xr9c14.q)-vdd/2) + u(vdd/2-v(xdut.xr9c15.q))
bflip10 flip10 0 v =
+ u(vdd/2-v(xdut.xr10c0.q)) + u(v(xdut.xr10c1.q)-vdd/2) + u(vdd/2-v(xdut.xr10c2.q)) + u(v(xdut.xr10c3.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr10c4.q)) + u(v(xdut.xr10c5.q)-vdd/2) + u(vdd/2-v(xdut.xr10c6.q)) + u(v(xdut.xr10c7.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr10c8.q)) + u(v(xdut.xr10c9.q)-vdd/2) + u(vdd/2-v(xdut.xr10c10.q)) + u(v(xdut.xr10c11.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr10c12.q)) + u(v(xdut.xr10c13.q)-vdd/2) + u(vdd/2-v(xdut.xr10c14.q)) + u(v(xdut.xr10c15.q)-vdd/2)
bflip11 flip11 0 v =
+ u(v(xdut.xr11c0.q)-vdd/2) + u(vdd/2-v(xdut.xr11c1.q)) + u(v(xdut.xr11c2.q)-vdd/2) + u(vdd/2-v(xdut.xr11c3.q)) +
+ u(v(xdut.xr11c4.q)-vdd/2) + u(vdd/2-v(xdut.xr11c5.q)) + u(v(xdut.xr11c6.q)-vdd/2) + u(vdd/2-v(xdut.xr11c7.q)) +
+ u(v(xdut.xr11c8.q)-vdd/2) + u(vdd/2-v(xdut.xr11c9.q)) + u(v(xdut.xr11c10.q)-vdd/2) + u(vdd/2-v(xdut.xr11c11.q)) +
+ u(v(xdut.xr11c12.q)-vdd/2) + u(vdd/2-v(xdut.xr11c13.q)) + u(v(xdut.xr11c14.q)-vdd/2) + u(vdd/2-v(xdut.xr11c15.q))
bflip12 flip12 0 v =
+ u(vdd/2-v(xdut.xr12c0.q)) + u(v(xdut.xr12c1.q)-vdd/2) + u(vdd/2-v(xdut.xr12c2.q)) + u(v(xdut.xr12c3.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr12c4.q)) + u(v(xdut.xr12c5.q)-vdd/2) + u(vdd/2-v(xdut.xr12c6.q)) + u(v(xdut.xr12c7.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr12c8.q)) + u(v(xdut.xr12c9.q)-vdd/2) + u(vdd/2-v(xdut.xr12c10.q)) + u(v(xdut.xr12c11.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr12c12.q)) + u(v(xdut.xr12c13.q)-vdd/2) + u(vdd/2-v(xdut.xr12c14.q)) + u(v(xdut.xr12c15.q)-vdd/2)
bflip13 flip13 0 v =
+ u(v(xdut.xr13c0.q)-vdd/2) + u(vdd/2-v(xdut.xr13c1.q)) + u(v(xdut.xr13c2.q)-vdd/2) + u(vdd/2-v(xdut.xr13c3.q)) +
+ u(v(xdut.xr13c4.q)-vdd/2) + u(vdd/2-v(xdut.xr13c5.q)) + u(v(xdut.xr13c6.q)-vdd/2) + u(vdd/2-v(xdut.xr13c7.q)) +
+ u(v(xdut.xr13c8.q)-vdd/2) + u(vdd/2-v(xdut.xr13c9.q)) + u(v(xdut.xr13c10.q)-vdd/2) + u(vdd/2-v(xdut.xr13c11.q)) +
+ u(v(xdut.xr13c12.q)-vdd/2) + u(vdd/2-v(xdut.xr13c13.q)) + u(v(xdut.xr13c14.q)-vdd/2) + u(vdd/2-v(xdut.xr13c15.q))
bflip14 flip14 0 v =
+ u(vdd/2-v(xdut.xr14c0.q)) + u(v(xdut.xr14c1.q)-vdd/2) + u(vdd/2-v(xdut.xr14c2.q)) + u(v(xdut.xr14c3.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr14c4.q)) + u(v(xdut.xr14c5.q)-vdd/2) + u(vdd/2-v(xdut.xr14c6.q)) + u(v(xdut.xr14c7.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr14c8.q)) + u(v(xdut.xr14c9.q)-vdd/2) + u(vdd/2-v(xdut.xr14c10.q)) + u(v(xdut.xr14c11.q)-vdd/2) +
+ u(vdd/2-v(xdut.xr14c12.q)) + u(v(xdut.xr14c13.q)-vdd/2) + u(vdd/2-v(xdut.xr14c14.q)) + u(v(xdut.xr14c15.q)-vdd/2)
bflip15 flip15 0 v =
+ u(v(xdut.xr15c0.q)-vdd/2) + u(vdd/2-v(xdut.xr15c1.q)) + u(v(xdut.xr15c2.q)-vdd/2) + u(vdd/2-v(xdut.xr15c3.q)) +
+ u(v(xdut.xr15c4.q)-vdd/2) + u(vdd/2-v(xdut.xr15c5.q)) + u(v(xdut.xr15c6.q)-vdd/2) + u(vdd/2-v(xdut.xr15c7.q)) +
+ u(v(xdut.xr15c8.q)-vdd/2) + u(vdd/2-v(xdut.xr15c9.q)) + u(v(xdut.xr15c10.q)-vdd/2) + u(vdd/2-v(xdut.xr15c11.q)) +
+ u(v(xdut.xr15c12.q)-vdd/2) + u(vdd/2-v(xdut.xr15c13.q)) + u(v(xdut.xr15c14.q)-vdd/2) + u(vdd/2-v(xdut.xr15c15.q))
bflips flips 0 v = v(flip0) + v(flip1) + v(flip2) + v(flip3) + v(flip4) + v(flip5) + v(flip6) + v(flip7) +
+ v(flip8) + v(flip9) + v(flip10) + v(flip11) + v(flip12) + v(flip13) + v(flip14) + v(flip15)

* column 0's amplifier has decided once either output is low
bdecided0 decided0 0 v = vdd - min(v(xsa0.out_bl), v(xsa0.out_blb))

* smallest bitline split in the direction of the stored bit, per read
bsplit5 split5 0 v = min(-(v(bl0)-v(blb0)), min((v(bl1)-v(blb1)), min(-(v(bl2)-v(blb2)), min((v(bl3)-v(blb3)), min(-(v(bl4)-v(blb4)), min((v(bl5)-v(blb5)), min(-(v(bl6)-v(blb6)), min((v(bl7)-v(blb7)), min(-(v(bl8)-v(blb8)), min((v(bl9)-v(blb9)), min(-(v(bl10)-v(blb10)), min((v(bl11)-v(blb11)), min(-(v(bl12)-v(blb12)), min((v(bl13)-v(blb13)), min(-(v(bl14)-v(blb14)), (v(bl15)-v(blb15)))))))))))))))))
bsplit10 split10 0 v = min((v(bl0)-v(blb0)), min(-(v(bl1)-v(blb1)), min((v(bl2)-v(blb2)), min(-(v(bl3)-v(blb3)), min((v(bl4)-v(blb4)), min(-(v(bl5)-v(blb5)), min((v(bl6)-v(blb6)), min(-(v(bl7)-v(blb7)), min((v(bl8)-v(blb8)), min(-(v(bl9)-v(blb9)), min((v(bl10)-v(blb10)), min(-(v(bl11)-v(blb11)), min((v(bl12)-v(blb12)), min(-(v(bl13)-v(blb13)), min((v(bl14)-v(blb14)), -(v(bl15)-v(blb15)))))))))))))))))

.tran 5p 26n 0 50p

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* splits at each rise of the sense enable, latched bits after each read
.meas tran split_first  find v(split5)  when v(sae_t)='vdd/2' rise=1
.meas tran split_second find v(split10) when v(sae_t)='vdd/2' rise=2
.meas tran min_split_mv param='1000*min(split_first, split_second)'

* wordline to sense enable, and to the decision of column 0's amplifier, whose
* lower output falls whichever way it decides
.meas tran t_wl5    when v(wl5)='vdd/2'   rise=1
.meas tran t_wl10   when v(wl10)='vdd/2'  rise=1
.meas tran t_sae5   when v(sae_t)='vdd/2' rise=1
.meas tran t_sae10  when v(sae_t)='vdd/2' rise=2
.meas tran t_dec5   when v(decided0)='vdd/2' rise=1
.meas tran t_dec10  when v(decided0)='vdd/2' rise=1 td=14n
.meas tran wl_to_sae_ps      param='1e12*max(t_sae5 - t_wl5, t_sae10 - t_wl10)'
.meas tran wl_to_decision_ps param='1e12*max(t_dec5 - t_wl5, t_dec10 - t_wl10)'
.meas tran q0_row5 find v(q0) at=9.9n
.meas tran q1_row5 find v(q1) at=9.9n
.meas tran q2_row5 find v(q2) at=9.9n
.meas tran q3_row5 find v(q3) at=9.9n
.meas tran q4_row5 find v(q4) at=9.9n
.meas tran q5_row5 find v(q5) at=9.9n
.meas tran q6_row5 find v(q6) at=9.9n
.meas tran q7_row5 find v(q7) at=9.9n
.meas tran q8_row5 find v(q8) at=9.9n
.meas tran q9_row5 find v(q9) at=9.9n
.meas tran q10_row5 find v(q10) at=9.9n
.meas tran q11_row5 find v(q11) at=9.9n
.meas tran q12_row5 find v(q12) at=9.9n
.meas tran q13_row5 find v(q13) at=9.9n
.meas tran q14_row5 find v(q14) at=9.9n
.meas tran q15_row5 find v(q15) at=9.9n
.meas tran q0_row10 find v(q0) at=21.9n
.meas tran q1_row10 find v(q1) at=21.9n
.meas tran q2_row10 find v(q2) at=21.9n
.meas tran q3_row10 find v(q3) at=21.9n
.meas tran q4_row10 find v(q4) at=21.9n
.meas tran q5_row10 find v(q5) at=21.9n
.meas tran q6_row10 find v(q6) at=21.9n
.meas tran q7_row10 find v(q7) at=21.9n
.meas tran q8_row10 find v(q8) at=21.9n
.meas tran q9_row10 find v(q9) at=21.9n
.meas tran q10_row10 find v(q10) at=21.9n
.meas tran q11_row10 find v(q11) at=21.9n
.meas tran q12_row10 find v(q12) at=21.9n
.meas tran q13_row10 find v(q13) at=21.9n
.meas tran q14_row10 find v(q14) at=21.9n
.meas tran q15_row10 find v(q15) at=21.9n
.meas tran wrong_row5 param='(q0_row5 > vdd/2) + (q1_row5 < vdd/2) + (q2_row5 > vdd/2) + (q3_row5 < vdd/2)
+ + (q4_row5 > vdd/2) + (q5_row5 < vdd/2) + (q6_row5 > vdd/2) + (q7_row5 < vdd/2)
+ + (q8_row5 > vdd/2) + (q9_row5 < vdd/2) + (q10_row5 > vdd/2) + (q11_row5 < vdd/2)
+ + (q12_row5 > vdd/2) + (q13_row5 < vdd/2) + (q14_row5 > vdd/2) + (q15_row5 < vdd/2)'
.meas tran wrong_row10 param='(q0_row10 < vdd/2) + (q1_row10 > vdd/2) + (q2_row10 < vdd/2) + (q3_row10 > vdd/2)
+ + (q4_row10 < vdd/2) + (q5_row10 > vdd/2) + (q6_row10 < vdd/2) + (q7_row10 > vdd/2)
+ + (q8_row10 < vdd/2) + (q9_row10 > vdd/2) + (q10_row10 < vdd/2) + (q11_row10 > vdd/2)
+ + (q12_row10 < vdd/2) + (q13_row10 > vdd/2) + (q14_row10 < vdd/2) + (q15_row10 > vdd/2)'
.meas tran flipped find v(flips) at=25.5n
.meas tran errors param='wrong_row5 + wrong_row10 + flipped'


.end
