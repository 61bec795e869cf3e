ramp: header ramp and wake bias with every load of the macro's VDDA, rails held
* ------------------------------------------------------------------------------
* ramp.sp : header ramp and wake bias for the model
* ------------------------------------------------------------------------------
.include ../../circuits/sleep_header.spice
.include ../../circuits/stack_bias.spice
.include ../../circuits/row_stack.spice
.include ../../circuits/precharge.spice
.include ../../circuits/sense_amp.spice
.include ../../circuits/sae_timer.spice
.include ../../circuits/row_decoder.spice
.include ../../circuits/wl_driver.spice
.include ../../circuits/wl_clamp.spice
.include ../../circuits/q_clamp.spice
* stack_bias_nominal is stack_bias with mismatch off, written by model/params.py
.include nominal.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
* Wiring of the drawn array, lumped to VSS. model/params.py sets it from the
* extraction when the cells come from one, and leaves 0 for schematic cells.
.param c_stack_p=0 c_stack_n=0 c_vdda=0
.option method=gear reltol=1e-4 klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* 0 V feeds: header, bias, row 0, rows 1 to 15 and the periphery
vvdd   vdd   0          {vdd}
vvss   vss   0          0
vhdr   vdd   vdd_hdr    0
vbias  vdda  vdda_bias  0
vrow0  vdda  vdda_row0  0
vrows  vdda  vdda_rows  0
vperi  vdda  vdda_peri  0

* ------------------------------------------------------------------------------
* Controls through always-on kit buffers
* ------------------------------------------------------------------------------
* The start and the first 15 wake cycles of a harvest: start 30 ns, then the
* bias settles while HOLD clamps every row rail. SLEEP rises at 190 ns, when
* HOLD would fall, and VDDA discharges. HOLD never falls in this deck.
vsleep  sleep_in  0 pwl(0 {vdd}  10n {vdd}  10.1n 0  190n 0  190.1n {vdd})
vhold   hold      0 {vdd}
vpreset preset_in 0 pwl(0 0  10n 0  10.1n {vdd}  40n {vdd}  40.1n 0)
vfull   stack_full 0 0

* the harvest's buffer sizes
xbsleep  sleep      sleep_in  vdd vss sg13g2_buf_2
xbpreset preset     preset_in vdd vss sg13g2_buf_2

* read controls at their wake levels: precharge off, bitlines clamped, no select,
* self-timed sense enable
vpre_n  pre_n   0 {vdd}
vclamp  blclamp 0 {vdd}
vsae    sae     0 0
vmode   sae_clocked 0 0
verase  erase   0 0
vwl_en  wl_en   0 0
vaddr   addr    0 0

* ------------------------------------------------------------------------------
* Header, bias and stacks
* ------------------------------------------------------------------------------
xheader vdda stack_p stack_n sleep vdd_hdr vss sleep_header
* The bias runs with nominal devices. Its settling at slow_cold follows the
* threshold of the 2 um series switch, and the harvest draws that device's
* mismatch apart from any block deck, so the deck gives the corner's own value.
xbias   stack_p stack_n stack_full preset vdda_bias vss stack_bias_nominal
xstack0  vddc0  vssc0  stack_p stack_n hold vdda_row0 vss row_stack
xstack1  vddc1  vssc1  stack_p stack_n hold vdda_rows vss row_stack
xstack2  vddc2  vssc2  stack_p stack_n hold vdda_rows vss row_stack
xstack3  vddc3  vssc3  stack_p stack_n hold vdda_rows vss row_stack
xstack4  vddc4  vssc4  stack_p stack_n hold vdda_rows vss row_stack
xstack5  vddc5  vssc5  stack_p stack_n hold vdda_rows vss row_stack
xstack6  vddc6  vssc6  stack_p stack_n hold vdda_rows vss row_stack
xstack7  vddc7  vssc7  stack_p stack_n hold vdda_rows vss row_stack
xstack8  vddc8  vssc8  stack_p stack_n hold vdda_rows vss row_stack
xstack9  vddc9  vssc9  stack_p stack_n hold vdda_rows vss row_stack
xstack10 vddc10 vssc10 stack_p stack_n hold vdda_rows vss row_stack
xstack11 vddc11 vssc11 stack_p stack_n hold vdda_rows vss row_stack
xstack12 vddc12 vssc12 stack_p stack_n hold vdda_rows vss row_stack
xstack13 vddc13 vssc13 stack_p stack_n hold vdda_rows vss row_stack
xstack14 vddc14 vssc14 stack_p stack_n hold vdda_rows vss row_stack
xstack15 vddc15 vssc15 stack_p stack_n hold vdda_rows vss row_stack
cstack_p stack_p vss {c_stack_p}
cstack_n stack_n vss {c_stack_n}
cvdda    vdda    vss {c_vdda}

* ------------------------------------------------------------------------------
* Periphery on VDDA
* ------------------------------------------------------------------------------
* The cells are left out: HOLD holds their rails at VSS, so they draw nothing
* from VDDA here.
xdecoder addr addr addr addr wl_en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ vdda_peri vss row_decoder
xdriver0  sel0  erase wl0  vdda_peri vss wl_driver
xdriver1  sel1  erase wl1  vdda_peri vss wl_driver
xdriver2  sel2  erase wl2  vdda_peri vss wl_driver
xdriver3  sel3  erase wl3  vdda_peri vss wl_driver
xdriver4  sel4  erase wl4  vdda_peri vss wl_driver
xdriver5  sel5  erase wl5  vdda_peri vss wl_driver
xdriver6  sel6  erase wl6  vdda_peri vss wl_driver
xdriver7  sel7  erase wl7  vdda_peri vss wl_driver
xdriver8  sel8  erase wl8  vdda_peri vss wl_driver
xdriver9  sel9  erase wl9  vdda_peri vss wl_driver
xdriver10 sel10 erase wl10 vdda_peri vss wl_driver
xdriver11 sel11 erase wl11 vdda_peri vss wl_driver
xdriver12 sel12 erase wl12 vdda_peri vss wl_driver
xdriver13 sel13 erase wl13 vdda_peri vss wl_driver
xdriver14 sel14 erase wl14 vdda_peri vss wl_driver
xdriver15 sel15 erase wl15 vdda_peri vss wl_driver
xwlclamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ hold erase vdd vss wl_clamp
xsaetimer wl_en sae sae_clocked sae_int vdda_peri vss sae_timer
xprecharge0  bl0  blb0  pre_n blclamp vdda_peri vss precharge
xsense0      bl0  blb0  sae_int q0  vdda_peri vss sense_amp
xqclamp0     q0  sleep vss q_clamp
xprecharge1  bl1  blb1  pre_n blclamp vdda_peri vss precharge
xsense1      bl1  blb1  sae_int q1  vdda_peri vss sense_amp
xqclamp1     q1  sleep vss q_clamp
xprecharge2  bl2  blb2  pre_n blclamp vdda_peri vss precharge
xsense2      bl2  blb2  sae_int q2  vdda_peri vss sense_amp
xqclamp2     q2  sleep vss q_clamp
xprecharge3  bl3  blb3  pre_n blclamp vdda_peri vss precharge
xsense3      bl3  blb3  sae_int q3  vdda_peri vss sense_amp
xqclamp3     q3  sleep vss q_clamp
xprecharge4  bl4  blb4  pre_n blclamp vdda_peri vss precharge
xsense4      bl4  blb4  sae_int q4  vdda_peri vss sense_amp
xqclamp4     q4  sleep vss q_clamp
xprecharge5  bl5  blb5  pre_n blclamp vdda_peri vss precharge
xsense5      bl5  blb5  sae_int q5  vdda_peri vss sense_amp
xqclamp5     q5  sleep vss q_clamp
xprecharge6  bl6  blb6  pre_n blclamp vdda_peri vss precharge
xsense6      bl6  blb6  sae_int q6  vdda_peri vss sense_amp
xqclamp6     q6  sleep vss q_clamp
xprecharge7  bl7  blb7  pre_n blclamp vdda_peri vss precharge
xsense7      bl7  blb7  sae_int q7  vdda_peri vss sense_amp
xqclamp7     q7  sleep vss q_clamp
xprecharge8  bl8  blb8  pre_n blclamp vdda_peri vss precharge
xsense8      bl8  blb8  sae_int q8  vdda_peri vss sense_amp
xqclamp8     q8  sleep vss q_clamp
xprecharge9  bl9  blb9  pre_n blclamp vdda_peri vss precharge
xsense9      bl9  blb9  sae_int q9  vdda_peri vss sense_amp
xqclamp9     q9  sleep vss q_clamp
xprecharge10 bl10 blb10 pre_n blclamp vdda_peri vss precharge
xsense10     bl10 blb10 sae_int q10 vdda_peri vss sense_amp
xqclamp10    q10 sleep vss q_clamp
xprecharge11 bl11 blb11 pre_n blclamp vdda_peri vss precharge
xsense11     bl11 blb11 sae_int q11 vdda_peri vss sense_amp
xqclamp11    q11 sleep vss q_clamp
xprecharge12 bl12 blb12 pre_n blclamp vdda_peri vss precharge
xsense12     bl12 blb12 sae_int q12 vdda_peri vss sense_amp
xqclamp12    q12 sleep vss q_clamp
xprecharge13 bl13 blb13 pre_n blclamp vdda_peri vss precharge
xsense13     bl13 blb13 sae_int q13 vdda_peri vss sense_amp
xqclamp13    q13 sleep vss q_clamp
xprecharge14 bl14 blb14 pre_n blclamp vdda_peri vss precharge
xsense14     bl14 blb14 sae_int q14 vdda_peri vss sense_amp
xqclamp14    q14 sleep vss q_clamp
xprecharge15 bl15 blb15 pre_n blclamp vdda_peri vss precharge
xsense15     bl15 blb15 sae_int q15 vdda_peri vss sense_amp
xqclamp15    q15 sleep vss q_clamp

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
.save v(sleep) v(preset) v(vdda) v(stack_n) v(stack_p) i(vhdr) i(vbias) i(vrow0) i(vrows) i(vperi)
.tran 0.5n 230n 0 0.2n

.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(sleep) v(preset) v(vdda) v(stack_n) v(stack_p) i(vhdr) i(vbias) i(vrow0) i(vrows) i(vperi)
.endc

.end
