standby: gated entropy_array, supply current of the macro, its input buffers and its Q receivers
* ------------------------------------------------------------------------------
* standby.sp : gated standby current of entropy_array
* ------------------------------------------------------------------------------
.include ../circuits/entropy_array.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
* KLU factors the extracted array's matrix faster than Sparse 1.3.
.option method=gear reltol=1e-4 klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd       vdd         0             {vdd}
vvss       vss         0             0
* separate 0 V feeds, so neither the buffers nor the receivers enter the macro figure
vmacro     vdd         vdd_macro     0
vbuffers   vdd         vdd_buffers   0
vreceivers vdd         vdd_receivers 0

* ------------------------------------------------------------------------------
* Controls through always-on kit buffers
* ------------------------------------------------------------------------------
* The macro is awake with every Q latched high until SLEEP rises at 20 ns, so
* the Q clamps must pull a high Q down against a collapsing latch.
vsleep   sleep_in    0 pwl(0 0  20n 0  20.1n {vdd})
vhold    hold_in     0 pwl(0 {vdd})
vpreset  preset_in   0 pwl(0 0)
vfull    full_in     0 pwl(0 0)
verase   erase_in    0 pwl(0 0)
vblclamp blclamp_in  0 pwl(0 {vdd})
vpre_n   pre_n_in    0 pwl(0 {vdd})
va0      a0_in       0 pwl(0 0)
va1      a1_in       0 pwl(0 0)
va2      a2_in       0 pwl(0 0)
va3      a3_in       0 pwl(0 0)
vwl_en   wl_en_in    0 pwl(0 0)
vsae     sae_in      0 pwl(0 0)
vmode    mode_in     0 pwl(0 0)

xbsleep  sleep       sleep_in    vdd_buffers vss sg13g2_buf_2
xbhold   hold        hold_in     vdd_buffers vss sg13g2_buf_2
xbpreset preset      preset_in   vdd_buffers vss sg13g2_buf_2
xbfull   stack_full  full_in     vdd_buffers vss sg13g2_buf_2
xberase  erase       erase_in    vdd_buffers vss sg13g2_buf_2
xbblclamp blclamp    blclamp_in  vdd_buffers vss sg13g2_buf_2
xbpre_n  pre_n       pre_n_in    vdd_buffers vss sg13g2_buf_2
xba0     a0          a0_in       vdd_buffers vss sg13g2_buf_2
xba1     a1          a1_in       vdd_buffers vss sg13g2_buf_2
xba2     a2          a2_in       vdd_buffers vss sg13g2_buf_2
xba3     a3          a3_in       vdd_buffers vss sg13g2_buf_2
xbwl_en  wl_en       wl_en_in    vdd_buffers vss sg13g2_buf_2
xbsae    sae         sae_in      vdd_buffers vss sg13g2_buf_2
xbmode   sae_clocked mode_in     vdd_buffers vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Macro, output wire loads and always-on receivers
* ------------------------------------------------------------------------------
xdut sleep hold preset stack_full erase blclamp pre_n a0 a1 a2 a3 wl_en sae sae_clocked
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd_macro vss entropy_array

cq0   q0   0 5f
cq1   q1   0 5f
cq2   q2   0 5f
cq3   q3   0 5f
cq4   q4   0 5f
cq5   q5   0 5f
cq6   q6   0 5f
cq7   q7   0 5f
cq8   q8   0 5f
cq9   q9   0 5f
cq10  q10  0 5f
cq11  q11  0 5f
cq12  q12  0 5f
cq13  q13  0 5f
cq14  q14  0 5f
cq15  q15  0 5f

* a Q left near mid-rail shows up as crowbar current here
xrq0   qa0   q0   vdd_receivers vss sg13g2_buf_1
xrq1   qa1   q1   vdd_receivers vss sg13g2_buf_1
xrq2   qa2   q2   vdd_receivers vss sg13g2_buf_1
xrq3   qa3   q3   vdd_receivers vss sg13g2_buf_1
xrq4   qa4   q4   vdd_receivers vss sg13g2_buf_1
xrq5   qa5   q5   vdd_receivers vss sg13g2_buf_1
xrq6   qa6   q6   vdd_receivers vss sg13g2_buf_1
xrq7   qa7   q7   vdd_receivers vss sg13g2_buf_1
xrq8   qa8   q8   vdd_receivers vss sg13g2_buf_1
xrq9   qa9   q9   vdd_receivers vss sg13g2_buf_1
xrq10  qa10  q10  vdd_receivers vss sg13g2_buf_1
xrq11  qa11  q11  vdd_receivers vss sg13g2_buf_1
xrq12  qa12  q12  vdd_receivers vss sg13g2_buf_1
xrq13  qa13  q13  vdd_receivers vss sg13g2_buf_1
xrq14  qa14  q14  vdd_receivers vss sg13g2_buf_1
xrq15  qa15  q15  vdd_receivers vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Latched outputs
* ------------------------------------------------------------------------------
.ic v(q0)={vdd} v(xdut.xsense0.qb)=0
.ic v(q1)={vdd} v(xdut.xsense1.qb)=0
.ic v(q2)={vdd} v(xdut.xsense2.qb)=0
.ic v(q3)={vdd} v(xdut.xsense3.qb)=0
.ic v(q4)={vdd} v(xdut.xsense4.qb)=0
.ic v(q5)={vdd} v(xdut.xsense5.qb)=0
.ic v(q6)={vdd} v(xdut.xsense6.qb)=0
.ic v(q7)={vdd} v(xdut.xsense7.qb)=0
.ic v(q8)={vdd} v(xdut.xsense8.qb)=0
.ic v(q9)={vdd} v(xdut.xsense9.qb)=0
.ic v(q10)={vdd} v(xdut.xsense10.qb)=0
.ic v(q11)={vdd} v(xdut.xsense11.qb)=0
.ic v(q12)={vdd} v(xdut.xsense12.qb)=0
.ic v(q13)={vdd} v(xdut.xsense13.qb)=0
.ic v(q14)={vdd} v(xdut.xsense14.qb)=0
.ic v(q15)={vdd} v(xdut.xsense15.qb)=0

* ------------------------------------------------------------------------------
* Highest and lowest Q (bench only)
* ------------------------------------------------------------------------------
bqmax q_max 0 v =
+ max(max(max(max(v(q0), v(q1)), max(v(q2), v(q3))), max(max(v(q4), v(q5)), max(v(q6),
+ v(q7)))), max(max(max(v(q8), v(q9)), max(v(q10), v(q11))), max(max(v(q12), v(q13)),
+ max(v(q14), v(q15)))))
bqmin q_min 0 v =
+ min(min(min(min(v(q0), v(q1)), min(v(q2), v(q3))), min(min(v(q4), v(q5)), min(v(q6),
+ v(q7)))), min(min(min(v(q8), v(q9)), min(v(q10), v(q11))), min(min(v(q12), v(q13)),
+ min(v(q14), v(q15)))))

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* The idle current is averaged from a transient, because a failed operating
* point would fall back to a transient one without notice. VDDA is empty about
* 160 ns after SLEEP rises, so the window opens at 300 ns. A 2 ns maximum step
* gave the same figures as 0.25 ns on the extracted array in less time.
.save i(vmacro) i(vbuffers) i(vreceivers) v(xdut.vdda) v(sleep) v(q_max) v(q_min)
.tran 0.5n 400n 0 2n

.control
run

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
let missing = 0
let half = 0.5 * vecmax(v(sleep))
let macro_a = 1e99
meas tran macro_a avg i(vmacro) from=300n to=400n
let buffers_a = 1e99
meas tran buffers_a avg i(vbuffers) from=300n to=400n
let receivers_a = 1e99
meas tran receivers_a avg i(vreceivers) from=300n to=400n
let vdda_v = 1e99
meas tran vdda_v avg v(xdut.vdda) from=300n to=400n
let q_gated_v = 1e99
meas tran q_gated_v max v(q_max) from=300n to=400n
let q_awake_v = 1e99
meas tran q_awake_v find v(q_min) at=19n
let t_sleep = 1e99
meas tran t_sleep when v(sleep)=$&half rise=1
let clamp_level = 0.2 * half
let t_clamped = 1e99
meas tran t_clamped when v(q_max)=$&clamp_level fall=1 td=20n

if macro_a > 1e98
  echo "error: macro current not measured"
  let missing = missing + 1
end
if buffers_a > 1e98
  echo "error: buffer current not measured"
  let missing = missing + 1
end
if receivers_a > 1e98
  echo "error: receiver current not measured"
  let missing = missing + 1
end
if vdda_v > 1e98
  echo "error: VDDA not measured"
  let missing = missing + 1
end
if q_gated_v > 1e98 | q_awake_v > 1e98
  echo "error: Q not measured"
  let missing = missing + 1
end
* every Q must start high, or the clamp case is not exercised
if q_awake_v < 1.8 * half
  echo "error: not every Q was high when SLEEP rose"
  let missing = missing + 1
end
if t_sleep > 1e98 | t_clamped > 1e98
  echo "error: SLEEP rise or Q fall not found"
  let missing = missing + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if missing = 0
  let current_na = 1e9 * macro_a
  let buffers_na = 1e9 * buffers_a
  let receivers_na = 1e9 * receivers_a
  let vdda_mv = 1e3 * vdda_v
  let q_gated_max_mv = 1e3 * q_gated_v
  let q_awake_min_mv = 1e3 * q_awake_v
  let q_clamp_ns = 1e9 * (t_clamped - t_sleep)
  print current_na buffers_na receivers_na vdda_mv q_gated_max_mv q_awake_min_mv q_clamp_ns
end
.endc

.end
