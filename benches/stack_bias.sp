stack_bias: wake bias with 16 row stacks and cells, settling and currents over one harvest
* ------------------------------------------------------------------------------
* stack_bias.sp : stack bias settling and currents
* ------------------------------------------------------------------------------
.include ../circuits/stack_bias.spice
.include ../circuits/row_stack.spice
.include ../circuits/sleep_header.spice
.include ../circuits/ns_cell.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd   vdd   0          {vdd}
vvss   vss   0          0
* 0 V feeds for the current of the bias and of the row 0 stack
vbias  vdda  vdda_bias  0
vrow0  vdda  vdda_row0  0

* ------------------------------------------------------------------------------
* Controls through always-on kit buffers
* ------------------------------------------------------------------------------
* SLEEP falls at 20 ns: start 3 cycles, wake 80 cycles (HOLD for the first 15),
* release 4 cycles, erase preparation and erase 5 cycles, then sleep. The read
* is left out, since the bias lines sit on the rails through it.
vsleep  sleep_in  0 pwl(0 {vdd}  20n {vdd}  20.1n 0  940n 0  940.1n {vdd})
vhold   hold_in   0 pwl(0 {vdd}  200n {vdd}  200.1n 0  900n 0  900.1n {vdd})
vpreset preset_in 0 pwl(0 0  20n 0  20.1n {vdd}  50n {vdd}  50.1n 0  890n 0  890.1n {vdd}
+                        940n {vdd}  940.1n 0)
vfull   full_in   0 pwl(0 0  850n 0  850.1n {vdd}  890n {vdd}  890.1n 0)

xbsleep  sleep      sleep_in  vdd vss sg13g2_buf_2
xbhold   hold       hold_in   vdd vss sg13g2_buf_2
xbpreset preset     preset_in vdd vss sg13g2_buf_2
xbfull   stack_full full_in   vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Header and bias
* ------------------------------------------------------------------------------
xheader vdda stack_p stack_n sleep vdd vss sleep_header
xbias   stack_p stack_n stack_full preset vdda_bias vss stack_bias

* ------------------------------------------------------------------------------
* Row loads
* ------------------------------------------------------------------------------
* Bitlines sit on VSS as under the wake's clamps, wordlines on VSS.
.subckt bench_row VDDC VSSC VDDA VSS
xr0  VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr1  VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr2  VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr3  VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr4  VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr5  VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr6  VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr7  VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr8  VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr9  VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr10 VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr11 VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr12 VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr13 VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr14 VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
xr15 VSS  VSS  VSS VDDC VSSC VDDA VSS ns_cell
cvddc VDDC VSS 10f
cvssc VSSC VSS 10f
.ends bench_row

xstack0  vddc0  vssc0  stack_p stack_n hold vdda_row0 vss row_stack
xstack1  vddc1  vssc1  stack_p stack_n hold vdda vss row_stack
xstack2  vddc2  vssc2  stack_p stack_n hold vdda vss row_stack
xstack3  vddc3  vssc3  stack_p stack_n hold vdda vss row_stack
xstack4  vddc4  vssc4  stack_p stack_n hold vdda vss row_stack
xstack5  vddc5  vssc5  stack_p stack_n hold vdda vss row_stack
xstack6  vddc6  vssc6  stack_p stack_n hold vdda vss row_stack
xstack7  vddc7  vssc7  stack_p stack_n hold vdda vss row_stack
xstack8  vddc8  vssc8  stack_p stack_n hold vdda vss row_stack
xstack9  vddc9  vssc9  stack_p stack_n hold vdda vss row_stack
xstack10 vddc10 vssc10 stack_p stack_n hold vdda vss row_stack
xstack11 vddc11 vssc11 stack_p stack_n hold vdda vss row_stack
xstack12 vddc12 vssc12 stack_p stack_n hold vdda vss row_stack
xstack13 vddc13 vssc13 stack_p stack_n hold vdda vss row_stack
xstack14 vddc14 vssc14 stack_p stack_n hold vdda vss row_stack
xstack15 vddc15 vssc15 stack_p stack_n hold vdda vss row_stack

xrow0  vddc0  vssc0  vdda vss bench_row
xrow1  vddc1  vssc1  vdda vss bench_row
xrow2  vddc2  vssc2  vdda vss bench_row
xrow3  vddc3  vssc3  vdda vss bench_row
xrow4  vddc4  vssc4  vdda vss bench_row
xrow5  vddc5  vssc5  vdda vss bench_row
xrow6  vddc6  vssc6  vdda vss bench_row
xrow7  vddc7  vssc7  vdda vss bench_row
xrow8  vddc8  vssc8  vdda vss bench_row
xrow9  vddc9  vssc9  vdda vss bench_row
xrow10 vddc10 vssc10 vdda vss bench_row
xrow11 vddc11 vssc11 vdda vss bench_row
xrow12 vddc12 vssc12 vdda vss bench_row
xrow13 vddc13 vssc13 vdda vss bench_row
xrow14 vddc14 vssc14 vdda vss bench_row
xrow15 vddc15 vssc15 vdda vss bench_row

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
.save v(vdd) v(vdda) v(stack_p) v(stack_n) v(hold) v(stack_full) v(vddc0) v(vssc0)
.save i(vbias) i(vrow0)
.save v(xrow0.xr0.q)  v(xrow0.xr0.qb)  v(xrow0.xr1.q)  v(xrow0.xr1.qb)
.save v(xrow0.xr2.q)  v(xrow0.xr2.qb)  v(xrow0.xr3.q)  v(xrow0.xr3.qb)
.save v(xrow0.xr4.q)  v(xrow0.xr4.qb)  v(xrow0.xr5.q)  v(xrow0.xr5.qb)
.save v(xrow0.xr6.q)  v(xrow0.xr6.qb)  v(xrow0.xr7.q)  v(xrow0.xr7.qb)
.save v(xrow0.xr8.q)  v(xrow0.xr8.qb)  v(xrow0.xr9.q)  v(xrow0.xr9.qb)
.save v(xrow0.xr10.q) v(xrow0.xr10.qb) v(xrow0.xr11.q) v(xrow0.xr11.qb)
.save v(xrow0.xr12.q) v(xrow0.xr12.qb) v(xrow0.xr13.q) v(xrow0.xr13.qb)
.save v(xrow0.xr14.q) v(xrow0.xr14.qb) v(xrow0.xr15.q) v(xrow0.xr15.qb)
* A 0.25 ns step stops with 'timestep too small' when the 256 cells decide
* together after HOLD release, so the step is held to 0.1 ns.
.tran 0.5n 1000n 0 0.1n

.control
run

* ------------------------------------------------------------------------------
* Events
* ------------------------------------------------------------------------------
let missing = 0
let half = 0.5 * vecmax(v(vdd))
let awake = 0.95 * vecmax(v(vdd))
set half = $&half
set awake = $&awake

let t_awake = 1e99
meas tran t_awake when v(vdda)=$awake rise=1
let t_release = 1e99
meas tran t_release when v(hold)=$half fall=1
let t_full = 1e99
meas tran t_full when v(stack_full)=$half rise=1
if t_awake > 1e98 | t_release > 1e98 | t_full > 1e98
  echo "error: VDDA, HOLD or STACK_FULL event not found"
  let missing = missing + 1
  let t_full = 850n
  let t_release = 200n
end

* widest separation of the row 0 cells
let sep = abs(v(xrow0.xr0.q) - v(xrow0.xr0.qb))
let next = abs(v(xrow0.xr1.q) - v(xrow0.xr1.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr2.q) - v(xrow0.xr2.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr3.q) - v(xrow0.xr3.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr4.q) - v(xrow0.xr4.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr5.q) - v(xrow0.xr5.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr6.q) - v(xrow0.xr6.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr7.q) - v(xrow0.xr7.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr8.q) - v(xrow0.xr8.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr9.q) - v(xrow0.xr9.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr10.q) - v(xrow0.xr10.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr11.q) - v(xrow0.xr11.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr12.q) - v(xrow0.xr12.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr13.q) - v(xrow0.xr13.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr14.q) - v(xrow0.xr14.qb))
let sep = sep + (next - sep) * (next gt sep)
let next = abs(v(xrow0.xr15.q) - v(xrow0.xr15.qb))
let sep = sep + (next - sep) * (next gt sep)

set t_release = $&t_release
let t_decide = 1e99
meas tran t_decide when sep=0.1 rise=1 td=$t_release
if t_decide > 1e98
  echo "error: row 0 cells did not decide after HOLD release"
  let missing = missing + 1
  let t_decide = t_release + 10n
end

* ------------------------------------------------------------------------------
* Bias lines
* ------------------------------------------------------------------------------
let t_ref = t_full - 5n
set t_ref = $&t_ref
let n_ref = 1e99
meas tran n_ref find v(stack_n) at=$t_ref
let p_ref = 1e99
meas tran p_ref find v(stack_p) at=$t_ref
if n_ref > 1e98 | p_ref > 1e98
  echo "error: bias lines not sampled before STACK_FULL"
  let missing = missing + 1
end

* worst line error, kept to the window from VDDA at 95% to the sample
let err_n = abs(v(stack_n) - n_ref)
let err_p = abs(v(stack_p) - p_ref)
let err = err_n + (err_p - err_n) * (err_p gt err_n)
let err = err * (time gt t_awake) * (time lt t_ref)
let t_settled = 1e99
meas tran t_settled when err=5m cross=last
if t_settled > 1e98
  echo "error: settling of the bias lines not found"
  let missing = missing + 1
end

* ------------------------------------------------------------------------------
* Currents
* ------------------------------------------------------------------------------
* Row 0 is averaged from 2 ns after HOLD release to 1 ns before its first cell
* passes 100 mV of separation.
let row_from = t_release + 2n
let row_to = t_decide - 1n
set row_from = $&row_from
set row_to = $&row_to
let row_a = 1e99
meas tran row_a avg i(vrow0) from=$row_from to=$row_to
if row_a > 1e98 | row_to < row_from + 1n
  echo "error: no row current window between HOLD release and the first decision"
  let missing = missing + 1
end

* full mode over the second half of release
let full_from = t_full + 20n
let full_to = t_full + 39n
set full_from = $&full_from
set full_to = $&full_to
let full_a = 1e99
meas tran full_a avg i(vbias) from=$full_from to=$full_to
let wake_from = t_full - 105n
let wake_to = t_full - 5n
set wake_from = $&wake_from
set wake_to = $&wake_to
let wake_a = 1e99
meas tran wake_a avg i(vbias) from=$wake_from to=$wake_to
if full_a > 1e98 | wake_a > 1e98
  echo "error: bias current not measured"
  let missing = missing + 1
end

* settling from the preset, against the wake bias at HOLD release; the cells
* decide afterwards and move the lines again
let t_href = t_release - 1n
set t_href = $&t_href
let n_href = 1e99
meas tran n_href find v(stack_n) at=$t_href
let p_href = 1e99
meas tran p_href find v(stack_p) at=$t_href
let herr_n = abs(v(stack_n) - n_href)
let herr_p = abs(v(stack_p) - p_href)
let herr = herr_n + (herr_p - herr_n) * (herr_p gt herr_n)
let herr = herr * (time gt t_awake) * (time lt t_href)
let t_hsettled = 1e99
meas tran t_hsettled when herr=5m cross=last
if n_href > 1e98 | p_href > 1e98 | t_hsettled > 1e98
  echo "error: settling of the bias lines before HOLD release not found"
  let missing = missing + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if missing = 0
  let settle_ns = 1e9 * (t_settled - t_awake)
  let settle_hold_ns = 1e9 * (t_hsettled - t_awake)
  let stack_n_v = n_ref
  let stack_p_v = p_ref
  let row_current_ua = 1e6 * row_a
  let full_current_ua = 1e6 * full_a
  let wake_current_ua = 1e6 * wake_a
  let row_decide_ns = 1e9 * (t_decide - t_release)
  print settle_ns settle_hold_ns stack_n_v stack_p_v row_current_ua full_current_ua wake_current_ua row_decide_ns
end
.endc

.end
