wake: header ramp and wake bias with 16 row stacks, row 0 loaded by 16 cells
* ------------------------------------------------------------------------------
* wake.sp : header ramp and wake bias for the model
* ------------------------------------------------------------------------------
.include ../../circuits/sleep_header.spice
.include ../../circuits/stack_bias.spice
.include ../../circuits/row_stack.spice
.include ../../circuits/ns_cell.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
* rshunt (1 pA/V on every node) lets a run with every stack fully on pass HOLD
* release, which stopped with 'timestep too small' on VDDA without it
.option method=gear reltol=1e-4 rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* 0 V feeds for the header, the bias and the row 0 stack
vvdd   vdd   0          {vdd}
vvss   vss   0          0
vhdr   vdd   vdd_hdr    0
vbias  vdda  vdda_bias  0
vrow0  vdda  vdda_row0  0

* ------------------------------------------------------------------------------
* Controls through always-on kit buffers
* ------------------------------------------------------------------------------
* The sequence of one harvest with a shortened wake: start 30 ns, HOLD for 150
* ns of wake, STACK_FULL at 450 ns, gated again at 500 ns. The read is left out.
vsleep  sleep_in  0 pwl(0 {vdd}  10n {vdd}  10.1n 0  500n 0  500.1n {vdd})
vhold   hold_in   0 pwl(0 {vdd}  190n {vdd}  190.1n 0)
vpreset preset_in 0 pwl(0 0  10n 0  10.1n {vdd}  40n {vdd}  40.1n 0)
vfull   full_in   0 pwl(0 0  450n 0  450.1n {vdd})

xbsleep  sleep      sleep_in  vdd vss sg13g2_buf_2
xbhold   hold       hold_in   vdd vss sg13g2_buf_2
xbpreset preset     preset_in vdd vss sg13g2_buf_2
xbfull   stack_full full_in   vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Header, bias and stacks
* ------------------------------------------------------------------------------
xheader vdda stack_p stack_n sleep vdd_hdr vss sleep_header
xbias   stack_p stack_n stack_full preset vdda_bias vss stack_bias
xstack0  vddc0  vssc0  stack_p stack_n hold vdda_row0 vss row_stack
xstack1  vddc1  vssc1  stack_p stack_n hold vdda      vss row_stack
xstack2  vddc2  vssc2  stack_p stack_n hold vdda      vss row_stack
xstack3  vddc3  vssc3  stack_p stack_n hold vdda      vss row_stack
xstack4  vddc4  vssc4  stack_p stack_n hold vdda      vss row_stack
xstack5  vddc5  vssc5  stack_p stack_n hold vdda      vss row_stack
xstack6  vddc6  vssc6  stack_p stack_n hold vdda      vss row_stack
xstack7  vddc7  vssc7  stack_p stack_n hold vdda      vss row_stack
xstack8  vddc8  vssc8  stack_p stack_n hold vdda      vss row_stack
xstack9  vddc9  vssc9  stack_p stack_n hold vdda      vss row_stack
xstack10 vddc10 vssc10 stack_p stack_n hold vdda      vss row_stack
xstack11 vddc11 vssc11 stack_p stack_n hold vdda      vss row_stack
xstack12 vddc12 vssc12 stack_p stack_n hold vdda      vss row_stack
xstack13 vddc13 vssc13 stack_p stack_n hold vdda      vss row_stack
xstack14 vddc14 vssc14 stack_p stack_n hold vdda      vss row_stack
xstack15 vddc15 vssc15 stack_p stack_n hold vdda      vss row_stack

* ------------------------------------------------------------------------------
* Row loads
* ------------------------------------------------------------------------------
* Row 0 carries its 16 cells, with bitlines on VSS as under the bitline clamp
* and wordlines low. The other stacks load the bias lines with their gates only.
xc0  vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc1  vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc2  vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc3  vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc4  vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc5  vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc6  vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc7  vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc8  vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc9  vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc10 vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc11 vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc12 vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc13 vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc14 vss  vss  vss vddc0 vssc0 vdda vss ns_cell
xc15 vss  vss  vss vddc0 vssc0 vdda vss ns_cell
cvddc0  vddc0  vss 10f
cvssc0  vssc0  vss 10f
cvddc1  vddc1  vss 10f
cvssc1  vssc1  vss 10f
cvddc2  vddc2  vss 10f
cvssc2  vssc2  vss 10f
cvddc3  vddc3  vss 10f
cvssc3  vssc3  vss 10f
cvddc4  vddc4  vss 10f
cvssc4  vssc4  vss 10f
cvddc5  vddc5  vss 10f
cvssc5  vssc5  vss 10f
cvddc6  vddc6  vss 10f
cvssc6  vssc6  vss 10f
cvddc7  vddc7  vss 10f
cvssc7  vssc7  vss 10f
cvddc8  vddc8  vss 10f
cvssc8  vssc8  vss 10f
cvddc9  vddc9  vss 10f
cvssc9  vssc9  vss 10f
cvddc10 vddc10 vss 10f
cvssc10 vssc10 vss 10f
cvddc11 vddc11 vss 10f
cvssc11 vssc11 vss 10f
cvddc12 vddc12 vss 10f
cvssc12 vssc12 vss 10f
cvddc13 vddc13 vss 10f
cvssc13 vssc13 vss 10f
cvddc14 vddc14 vss 10f
cvssc14 vssc14 vss 10f
cvddc15 vddc15 vss 10f
cvssc15 vssc15 vss 10f

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
.save v(sleep) v(hold) v(preset) v(stack_full) v(vdda) v(stack_n) v(stack_p) v(vddc0) v(vssc0)
.save i(vhdr) i(vbias) i(vrow0)
.save v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
.tran 0.5n 560n 0 0.1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(sleep) v(hold) v(preset) v(stack_full) v(vdda) v(stack_n) v(stack_p) v(vddc0) v(vssc0) i(vhdr) i(vbias) i(vrow0) v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
.endc

.end
