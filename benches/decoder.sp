decoder: row decoder, 16 wordline drivers and wordline clamps, ramp, address walk, enable, erase
* ------------------------------------------------------------------------------
* decoder.sp : row decoder with wordline drivers
* ------------------------------------------------------------------------------
.include ../circuits/row_decoder.spice
.include ../circuits/wl_driver.spice
.include ../circuits/wl_clamp.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvss  vss  0 0
* VDDA ramps with the enable low, then stays at vdd
vvdda vdda 0 pwl(0 0 30n {vdd})

* ------------------------------------------------------------------------------
* Inputs through always-on kit buffers
* ------------------------------------------------------------------------------
* Codes step every 2 ns from 0 to 64 ns (ramp, then walk), then every 4 ns
* with one enable pulse per code. Erase follows at 130 ns.
va0   a0_in 0 pwl(
+ 0n 0  2n 0  2.1n {vdd}  4n {vdd}  4.1n 0  6n 0  6.1n {vdd}  8n {vdd}  8.1n 0  10n 0
+ 10.1n {vdd}  12n {vdd}  12.1n 0  14n 0  14.1n {vdd}  16n {vdd}  16.1n 0  18n 0
+ 18.1n {vdd}  20n {vdd}  20.1n 0  22n 0  22.1n {vdd}  24n {vdd}  24.1n 0  26n 0
+ 26.1n {vdd}  28n {vdd}  28.1n 0  30n 0  30.1n {vdd}  32n {vdd}  32.1n 0  34n 0
+ 34.1n {vdd}  36n {vdd}  36.1n 0  38n 0  38.1n {vdd}  40n {vdd}  40.1n 0  42n 0
+ 42.1n {vdd}  44n {vdd}  44.1n 0  46n 0  46.1n {vdd}  48n {vdd}  48.1n 0  50n 0
+ 50.1n {vdd}  52n {vdd}  52.1n 0  54n 0  54.1n {vdd}  56n {vdd}  56.1n 0  58n 0
+ 58.1n {vdd}  60n {vdd}  60.1n 0  62n 0  62.1n {vdd}  64n {vdd}  64.1n 0  68n 0
+ 68.1n {vdd}  72n {vdd}  72.1n 0  76n 0  76.1n {vdd}  80n {vdd}  80.1n 0  84n 0
+ 84.1n {vdd}  88n {vdd}  88.1n 0  92n 0  92.1n {vdd}  96n {vdd}  96.1n 0  100n 0
+ 100.1n {vdd}  104n {vdd}  104.1n 0  108n 0  108.1n {vdd}  112n {vdd}  112.1n 0  116n 0
+ 116.1n {vdd}  120n {vdd}  120.1n 0  124n 0  124.1n {vdd}
+ )
va1   a1_in 0 pwl(
+ 0n 0  4n 0  4.1n {vdd}  8n {vdd}  8.1n 0  12n 0  12.1n {vdd}  16n {vdd}  16.1n 0
+ 20n 0  20.1n {vdd}  24n {vdd}  24.1n 0  28n 0  28.1n {vdd}  32n {vdd}  32.1n 0  36n 0
+ 36.1n {vdd}  40n {vdd}  40.1n 0  44n 0  44.1n {vdd}  48n {vdd}  48.1n 0  52n 0
+ 52.1n {vdd}  56n {vdd}  56.1n 0  60n 0  60.1n {vdd}  64n {vdd}  64.1n 0  72n 0
+ 72.1n {vdd}  80n {vdd}  80.1n 0  88n 0  88.1n {vdd}  96n {vdd}  96.1n 0  104n 0
+ 104.1n {vdd}  112n {vdd}  112.1n 0  120n 0  120.1n {vdd}
+ )
va2   a2_in 0 pwl(
+ 0n 0  8n 0  8.1n {vdd}  16n {vdd}  16.1n 0  24n 0  24.1n {vdd}  32n {vdd}  32.1n 0
+ 40n 0  40.1n {vdd}  48n {vdd}  48.1n 0  56n 0  56.1n {vdd}  64n {vdd}  64.1n 0  80n 0
+ 80.1n {vdd}  96n {vdd}  96.1n 0  112n 0  112.1n {vdd}
+ )
va3   a3_in 0 pwl(
+ 0n 0  16n 0  16.1n {vdd}  32n {vdd}  32.1n 0  48n 0  48.1n {vdd}  64n {vdd}  64.1n 0
+ 96n 0  96.1n {vdd}
+ )
ven   wl_en_in 0 pulse(0 {vdd} 65n 100p 100p 1.9n 4n 16)
verase erase_in 0 pwl(0 0 130n 0 130.1n {vdd} 134n {vdd} 134.1n 0)
* HOLD covers the ramp, falls before the walk and rises again with the erase
vhold hold_in  0 pwl(0 {vdd} 32n {vdd} 32.1n 0 130n 0 130.1n {vdd})

xba0  a0    a0_in    vdd vss sg13g2_buf_1
xba1  a1    a1_in    vdd vss sg13g2_buf_1
xba2  a2    a2_in    vdd vss sg13g2_buf_1
xba3  a3    a3_in    vdd vss sg13g2_buf_1
xben   wl_en wl_en_in vdd vss sg13g2_buf_1
xberase erase erase_in vdd vss sg13g2_buf_1
xbhold hold  hold_in  vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Decoder, drivers, clamps and wordline loads
* ------------------------------------------------------------------------------
xdec a0 a1 a2 a3 wl_en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ vdda vss row_decoder

xwl0   sel0   erase wl0   vdda vss wl_driver
cwl0   wl0   0 20f
xwl1   sel1   erase wl1   vdda vss wl_driver
cwl1   wl1   0 20f
xwl2   sel2   erase wl2   vdda vss wl_driver
cwl2   wl2   0 20f
xwl3   sel3   erase wl3   vdda vss wl_driver
cwl3   wl3   0 20f
xwl4   sel4   erase wl4   vdda vss wl_driver
cwl4   wl4   0 20f
xwl5   sel5   erase wl5   vdda vss wl_driver
cwl5   wl5   0 20f
xwl6   sel6   erase wl6   vdda vss wl_driver
cwl6   wl6   0 20f
xwl7   sel7   erase wl7   vdda vss wl_driver
cwl7   wl7   0 20f
xwl8   sel8   erase wl8   vdda vss wl_driver
cwl8   wl8   0 20f
xwl9   sel9   erase wl9   vdda vss wl_driver
cwl9   wl9   0 20f
xwl10  sel10  erase wl10  vdda vss wl_driver
cwl10  wl10  0 20f
xwl11  sel11  erase wl11  vdda vss wl_driver
cwl11  wl11  0 20f
xwl12  sel12  erase wl12  vdda vss wl_driver
cwl12  wl12  0 20f
xwl13  sel13  erase wl13  vdda vss wl_driver
cwl13  wl13  0 20f
xwl14  sel14  erase wl14  vdda vss wl_driver
cwl14  wl14  0 20f
xwl15  sel15  erase wl15  vdda vss wl_driver
cwl15  wl15  0 20f

xclamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ hold erase vdd vss wl_clamp

* ------------------------------------------------------------------------------
* Checks (bench only)
* ------------------------------------------------------------------------------
* idle window: the enable has been low for 0.8 ns; the erase pulse is left out
vidle idle 0 pwl(
+ 0n 1  64.999n 1  65n 0  67.899n 0  67.9n 1  68.999n 1  69n 0  71.899n 0  71.9n 1
+ 72.999n 1  73n 0  75.899n 0  75.9n 1  76.999n 1  77n 0  79.899n 0  79.9n 1  80.999n 1
+ 81n 0  83.899n 0  83.9n 1  84.999n 1  85n 0  87.899n 0  87.9n 1  88.999n 1  89n 0
+ 91.899n 0  91.9n 1  92.999n 1  93n 0  95.899n 0  95.9n 1  96.999n 1  97n 0  99.899n 0
+ 99.9n 1  100.999n 1  101n 0  103.899n 0  103.9n 1  104.999n 1  105n 0  107.899n 0
+ 107.9n 1  108.999n 1  109n 0  111.899n 0  111.9n 1  112.999n 1  113n 0  115.899n 0
+ 115.9n 1  116.999n 1  117n 0  119.899n 0  119.9n 1  120.999n 1  121n 0  123.899n 0
+ 123.9n 1  124.999n 1  125n 0  127.899n 0  127.9n 1  129.999n 1  130n 0  134.899n 0
+ 134.9n 1
+ )
bwlidle  wl_idle  0 v = 1000*v(idle)*
+ max(max(max(max(v(wl0), v(wl1)), max(v(wl2), v(wl3))), max(max(v(wl4), v(wl5)),
+ max(v(wl6), v(wl7)))), max(max(max(v(wl8), v(wl9)), max(v(wl10), v(wl11))),
+ max(max(v(wl12), v(wl13)), max(v(wl14), v(wl15)))))
bselidle sel_idle 0 v = 1000*v(idle)*
+ max(max(max(max(v(sel0), v(sel1)), max(v(sel2), v(sel3))), max(max(v(sel4), v(sel5)),
+ max(v(sel6), v(sel7)))), max(max(max(v(sel8), v(sel9)), max(v(sel10), v(sel11))),
+ max(max(v(sel12), v(sel13)), max(v(sel14), v(sel15)))))
* addressed row from the buffered inputs, rows above vdd/2, and the match
bcode code 0 v = u(v(a0)-vdd/2) + 2*u(v(a1)-vdd/2) + 4*u(v(a2)-vdd/2) + 8*u(v(a3)-vdd/2)
bhigh high 0 v =
+ u(v(wl0)-vdd/2) + u(v(wl1)-vdd/2) + u(v(wl2)-vdd/2) + u(v(wl3)-vdd/2) +
+ u(v(wl4)-vdd/2) + u(v(wl5)-vdd/2) + u(v(wl6)-vdd/2) + u(v(wl7)-vdd/2) +
+ u(v(wl8)-vdd/2) + u(v(wl9)-vdd/2) + u(v(wl10)-vdd/2) + u(v(wl11)-vdd/2) +
+ u(v(wl12)-vdd/2) + u(v(wl13)-vdd/2) + u(v(wl14)-vdd/2) + u(v(wl15)-vdd/2)
bhit hit 0 v =
+ u(v(wl0)-vdd/2)*u(0.5-abs(v(code)-0)) + u(v(wl1)-vdd/2)*u(0.5-abs(v(code)-1)) +
+ u(v(wl2)-vdd/2)*u(0.5-abs(v(code)-2)) + u(v(wl3)-vdd/2)*u(0.5-abs(v(code)-3)) +
+ u(v(wl4)-vdd/2)*u(0.5-abs(v(code)-4)) + u(v(wl5)-vdd/2)*u(0.5-abs(v(code)-5)) +
+ u(v(wl6)-vdd/2)*u(0.5-abs(v(code)-6)) + u(v(wl7)-vdd/2)*u(0.5-abs(v(code)-7)) +
+ u(v(wl8)-vdd/2)*u(0.5-abs(v(code)-8)) + u(v(wl9)-vdd/2)*u(0.5-abs(v(code)-9)) +
+ u(v(wl10)-vdd/2)*u(0.5-abs(v(code)-10)) + u(v(wl11)-vdd/2)*u(0.5-abs(v(code)-11)) +
+ u(v(wl12)-vdd/2)*u(0.5-abs(v(code)-12)) + u(v(wl13)-vdd/2)*u(0.5-abs(v(code)-13)) +
+ u(v(wl14)-vdd/2)*u(0.5-abs(v(code)-14)) + u(v(wl15)-vdd/2)*u(0.5-abs(v(code)-15))
bwrong wrong 0 v = 1 - u(v(hit)-0.5)*u(1.5-v(high))
blow low 0 v =
+ u(0.9*vdd-v(wl0)) + u(0.9*vdd-v(wl1)) + u(0.9*vdd-v(wl2)) + u(0.9*vdd-v(wl3)) +
+ u(0.9*vdd-v(wl4)) + u(0.9*vdd-v(wl5)) + u(0.9*vdd-v(wl6)) + u(0.9*vdd-v(wl7)) +
+ u(0.9*vdd-v(wl8)) + u(0.9*vdd-v(wl9)) + u(0.9*vdd-v(wl10)) + u(0.9*vdd-v(wl11)) +
+ u(0.9*vdd-v(wl12)) + u(0.9*vdd-v(wl13)) + u(0.9*vdd-v(wl14)) + u(0.9*vdd-v(wl15))

.tran 10p 138n 0 20p

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.meas tran wl_idle_max max v(wl_idle)
.meas tran sel_idle_max max v(sel_idle)
.meas tran wl_steady_max max v(wl_idle) from=32n
.meas tran sel_steady_max max v(sel_idle) from=32n
.meas tran max_wl_idle_mv param='wl_idle_max'
.meas tran max_sel_idle_mv param='sel_idle_max'
* the same once VDDA has settled
.meas tran max_wl_steady_mv param='wl_steady_max'
.meas tran max_sel_steady_mv param='sel_steady_max'

* one sample per code, late in its enable pulse
.meas tran wrong0  find v(wrong) at=66.9n
.meas tran wrong1  find v(wrong) at=70.9n
.meas tran wrong2  find v(wrong) at=74.9n
.meas tran wrong3  find v(wrong) at=78.9n
.meas tran wrong4  find v(wrong) at=82.9n
.meas tran wrong5  find v(wrong) at=86.9n
.meas tran wrong6  find v(wrong) at=90.9n
.meas tran wrong7  find v(wrong) at=94.9n
.meas tran wrong8  find v(wrong) at=98.9n
.meas tran wrong9  find v(wrong) at=102.9n
.meas tran wrong10 find v(wrong) at=106.9n
.meas tran wrong11 find v(wrong) at=110.9n
.meas tran wrong12 find v(wrong) at=114.9n
.meas tran wrong13 find v(wrong) at=118.9n
.meas tran wrong14 find v(wrong) at=122.9n
.meas tran wrong15 find v(wrong) at=126.9n
.meas tran wrong_rows param=
+ 'wrong0 + wrong1 + wrong2 + wrong3 + wrong4 + wrong5 + wrong6 + wrong7 + wrong8 +
+ wrong9 + wrong10 + wrong11 + wrong12 + wrong13 + wrong14 + wrong15'

.meas tran rise0  trig v(wl0) val='0.1*vdd' td=64n rise=1 targ v(wl0) val='0.9*vdd' td=64n rise=1
.meas tran rise1  trig v(wl1) val='0.1*vdd' td=68n rise=1 targ v(wl1) val='0.9*vdd' td=68n rise=1
.meas tran rise2  trig v(wl2) val='0.1*vdd' td=72n rise=1 targ v(wl2) val='0.9*vdd' td=72n rise=1
.meas tran rise3  trig v(wl3) val='0.1*vdd' td=76n rise=1 targ v(wl3) val='0.9*vdd' td=76n rise=1
.meas tran rise4  trig v(wl4) val='0.1*vdd' td=80n rise=1 targ v(wl4) val='0.9*vdd' td=80n rise=1
.meas tran rise5  trig v(wl5) val='0.1*vdd' td=84n rise=1 targ v(wl5) val='0.9*vdd' td=84n rise=1
.meas tran rise6  trig v(wl6) val='0.1*vdd' td=88n rise=1 targ v(wl6) val='0.9*vdd' td=88n rise=1
.meas tran rise7  trig v(wl7) val='0.1*vdd' td=92n rise=1 targ v(wl7) val='0.9*vdd' td=92n rise=1
.meas tran rise8  trig v(wl8) val='0.1*vdd' td=96n rise=1 targ v(wl8) val='0.9*vdd' td=96n rise=1
.meas tran rise9  trig v(wl9) val='0.1*vdd' td=100n rise=1 targ v(wl9) val='0.9*vdd' td=100n rise=1
.meas tran rise10 trig v(wl10) val='0.1*vdd' td=104n rise=1 targ v(wl10) val='0.9*vdd' td=104n rise=1
.meas tran rise11 trig v(wl11) val='0.1*vdd' td=108n rise=1 targ v(wl11) val='0.9*vdd' td=108n rise=1
.meas tran rise12 trig v(wl12) val='0.1*vdd' td=112n rise=1 targ v(wl12) val='0.9*vdd' td=112n rise=1
.meas tran rise13 trig v(wl13) val='0.1*vdd' td=116n rise=1 targ v(wl13) val='0.9*vdd' td=116n rise=1
.meas tran rise14 trig v(wl14) val='0.1*vdd' td=120n rise=1 targ v(wl14) val='0.9*vdd' td=120n rise=1
.meas tran rise15 trig v(wl15) val='0.1*vdd' td=124n rise=1 targ v(wl15) val='0.9*vdd' td=124n rise=1
.meas tran wl_rise_ps param=
+ '1e12*max(max(max(max(rise0, rise1), max(rise2, rise3)), max(max(rise4, rise5),
+ max(rise6, rise7))), max(max(max(rise8, rise9), max(rise10, rise11)), max(max(rise12,
+ rise13), max(rise14, rise15))))'

.meas tran erase_low_rows find v(low) at=133.8n

.end
