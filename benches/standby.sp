standby: gated entropy_array, supply current of the macro and of its input buffers
* ------------------------------------------------------------------------------
* standby.sp : gated standby current of entropy_array
* ------------------------------------------------------------------------------
.include ../circuits/entropy_array.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd     vdd         0           {vdd}
vvss     vss         0           0
* separate 0 V feeds, so the buffers stay out of the macro figure
vmacro   vdd         vdd_macro   0
vbuffers vdd         vdd_buffers 0

* ------------------------------------------------------------------------------
* Controls through always-on kit buffers
* ------------------------------------------------------------------------------
vsleep   sleep_in    0 pwl(0 {vdd})
vhold    hold_in     0 pwl(0 {vdd})
vpreset  preset_in   0 pwl(0 0)
vfull    full_in     0 pwl(0 0)
verase   erase_in    0 pwl(0 0)
vpre_n   pre_n_in    0 pwl(0 0)
va0      a0_in       0 pwl(0 0)
va1      a1_in       0 pwl(0 0)
va2      a2_in       0 pwl(0 0)
va3      a3_in       0 pwl(0 0)
vwl_en   wl_en_in    0 pwl(0 0)
vsae     sae_in      0 pwl(0 0)

xbsleep  sleep       sleep_in    vdd_buffers vss sg13g2_buf_2
xbhold   hold        hold_in     vdd_buffers vss sg13g2_buf_2
xbpreset preset      preset_in   vdd_buffers vss sg13g2_buf_2
xbfull   stack_full  full_in     vdd_buffers vss sg13g2_buf_2
xberase  erase       erase_in    vdd_buffers vss sg13g2_buf_2
xbpre_n  pre_n       pre_n_in    vdd_buffers vss sg13g2_buf_2
xba0     a0          a0_in       vdd_buffers vss sg13g2_buf_2
xba1     a1          a1_in       vdd_buffers vss sg13g2_buf_2
xba2     a2          a2_in       vdd_buffers vss sg13g2_buf_2
xba3     a3          a3_in       vdd_buffers vss sg13g2_buf_2
xbwl_en  wl_en       wl_en_in    vdd_buffers vss sg13g2_buf_2
xbsae    sae         sae_in      vdd_buffers vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Macro and output wire loads
* ------------------------------------------------------------------------------
xdut sleep hold preset stack_full erase pre_n a0 a1 a2 a3 wl_en sae
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd_macro vss entropy_array

cq0  q0  0 5f
cq1  q1  0 5f
cq2  q2  0 5f
cq3  q3  0 5f
cq4  q4  0 5f
cq5  q5  0 5f
cq6  q6  0 5f
cq7  q7  0 5f
cq8  q8  0 5f
cq9  q9  0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* The idle current is averaged from a transient, because a failed operating
* point would fall back to a transient one without notice.
.save i(vmacro) i(vbuffers) v(xdut.vdda)
.tran 0.5n 400n 0 0.25n

.control
run

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
let missing = 0
let macro_a = 1e99
meas tran macro_a avg i(vmacro) from=200n to=400n
let buffers_a = 1e99
meas tran buffers_a avg i(vbuffers) from=200n to=400n
let vdda_v = 1e99
meas tran vdda_v avg v(xdut.vdda) from=200n to=400n

if macro_a > 1e98
  echo "error: macro current not measured"
  let missing = missing + 1
end
if buffers_a > 1e98
  echo "error: buffer current not measured"
  let missing = missing + 1
end
if vdda_v > 1e98
  echo "error: VDDA not measured"
  let missing = missing + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if missing = 0
  let current_na = 1e9 * macro_a
  let buffers_na = 1e9 * buffers_a
  let vdda_mv = 1e3 * vdda_v
  print current_na buffers_na vdda_mv
end
.endc

.end
