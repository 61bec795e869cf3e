* ------------------------------------------------------------------------------
* sae_timer.spice : self-timed sense enable from a replica read path
* ------------------------------------------------------------------------------
* SAE_OUT rises once a replica bitline, discharged by twelve replica cells from a
* replica wordline, crosses half VDDA, and falls with WL_EN. With SAE_CLOCKED
* high it follows the sequencer's half-cycle SAE instead.
.subckt sae_timer WL_EN SAE SAE_CLOCKED SAE_OUT VDDA VSS

* ------------------------------------------------------------------------------
* Replica select
* ------------------------------------------------------------------------------
* the row decoder's WL_EN inverter
xienn  wl_en_n  WL_EN    VSS      VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* same
xienp  wl_en_n  WL_EN    VDDA     VDDA sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
* gates of the fifteen other select NOR3s on wl_en_n
xldn   VSS      wl_en_n  VSS      VSS  sg13_lv_nmos w=4.5u  l=0.13u as=1.53p  ad=1.53p  ps=10.68u pd=10.68u
* same
xldp   VDDA     wl_en_n  VDDA     VDDA sg13_lv_pmos w=13.5u l=0.13u as=4.59p  ad=4.59p  ps=28.68u pd=28.68u

* one select NOR3 with both predecoded inputs active
xsp1   sel_1    VSS      VDDA     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* same
xsp2   sel_2    VSS      sel_1    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* same
xsp3   sel      wl_en_n  sel_2    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* same
xsn1   sel      wl_en_n  VSS      VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* off inputs, kept for their drain load
xsn2   sel      VSS      VSS      VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Replica wordline
* ------------------------------------------------------------------------------
xdrv   sel      VSS      rwl      VDDA VSS wl_driver
* smallest MIM, above the drawn wordline's 40 fF of wire, so the replica rises late
xcwl   rwl      VSS      cap_cmim w=7u l=7u

* ------------------------------------------------------------------------------
* Replica bitline
* ------------------------------------------------------------------------------
* Twelve cells holding zero discharge 73 fF of MIM about four times faster than
* one cell its drawn bitline of about 25 fF, so the bitline split is near 150 mV
* when the replica crosses half VDDA, and grows through the gates that follow.
* Each is a cell's access device over its pull-down.
xa0    rbl      rwl      rc0      VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd0    rc0      VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa1    rbl      rwl      rc1      VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd1    rc1      VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa2    rbl      rwl      rc2      VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd2    rc2      VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa3    rbl      rwl      rc3      VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd3    rc3      VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa4    rbl      rwl      rc4      VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd4    rc4      VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa5    rbl      rwl      rc5      VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd5    rc5      VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa6    rbl      rwl      rc6      VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd6    rc6      VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa7    rbl      rwl      rc7      VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd7    rc7      VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa8    rbl      rwl      rc8      VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd8    rc8      VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa9    rbl      rwl      rc9      VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd9    rc9      VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa10   rbl      rwl      rc10     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd10   rc10     VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa11   rbl      rwl      rc11     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd11   rc11     VDDA     VSS      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* smallest MIM; the bitline's wire and junctions stand behind it
xcbl   rbl      VSS      cap_cmim w=7u l=7u
* restores the replica within the second half of a row read
xpre   rbl      WL_EN    VDDA     VDDA sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Replica sense
* ------------------------------------------------------------------------------
* trips near half VDDA
xtn    ready    rbl      VSS      VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same
xtp    ready    rbl      VDDA     VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Mode select
* ------------------------------------------------------------------------------
* minimum logic
xcn    clocked_n SAE_CLOCKED VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same
xcp    clocked_n SAE_CLOCKED VDDA VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clocked path, NAND2 of SAE_CLOCKED and SAE
xkn1   clocked  SAE_CLOCKED kmid  VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same
xkn2   kmid     SAE      VSS      VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same
xkp1   clocked  SAE_CLOCKED VDDA  VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same
xkp2   clocked  SAE      VDDA     VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* timed path, NAND3 of clocked_n, WL_EN and ready; WL_EN ends the pulse
xtn1   timed    ready    tmid1    VSS  sg13_lv_nmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* same
xtn2   tmid1    WL_EN    tmid2    VSS  sg13_lv_nmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* same
xtn3   tmid2    clocked_n VSS     VSS  sg13_lv_nmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* same
xtp1   timed    ready    VDDA     VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same
xtp2   timed    WL_EN    VDDA     VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same
xtp3   timed    clocked_n VDDA    VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* NAND2 of both paths gives SAE
xon1   enable   clocked  omid     VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same
xon2   omid     timed    VSS      VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same
xop1   enable   clocked  VDDA     VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same
xop2   enable   timed    VDDA     VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* fan-out of about four into the last stage
xbn    enable_n enable   VSS      VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* same
xbp    enable_n enable   VDDA     VDDA sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
* 16 tails of 2 um and 64 reset gates of 0.3 um, about 80 fF with the wire
xfn    SAE_OUT  enable_n VSS      VSS  sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
* same
xfp    SAE_OUT  enable_n VDDA     VDDA sg13_lv_pmos w=8u    l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
.ends sae_timer
