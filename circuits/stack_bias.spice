* ------------------------------------------------------------------------------
* stack_bias.spice : wake bias of the row stacks
* ------------------------------------------------------------------------------
* The level-down replica is 17.5 row stacks wide and fed twelve times a row's
* wake current, the level-up one 35 row stacks wide and fed twenty-four times,
* so each row passes 0.69 of its share of the feed (about 0.83 uA at tt), which
* centres the wake row current in 0.3 to 2 uA from slow_cold to fast_hot. When HOLD falls, the rising row rails couple into both lines
* through the stacks' gate overlap while the cells decide, and only the
* replicas' transconductance, set by the feed, holds the drives. With replicas
* of four row stacks at four times a row's current the drives moved 5.7 mV at
* tt and 6.9 mV at fast_hot against 5 mV.
* PRESET and STACK_FULL must never be high together.
.subckt stack_bias STACK_P STACK_N STACK_FULL PRESET VDDA VSS

* ------------------------------------------------------------------------------
* Mode decode
* ------------------------------------------------------------------------------
* weak = NOR(STACK_FULL, PRESET); high only while the replicas drive the lines
* minimum logic, series pMOS doubled; every gate here drives only switches
xwkp1 wka  STACK_FULL VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwkp2 weak PRESET     wka  VDDA sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwkn1 weak STACK_FULL VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwkn2 weak PRESET     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwbp  weak_n weak     VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwbn  weak_n weak     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfln  full_n STACK_FULL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xflp  full_n STACK_FULL VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xprn  preset_n PRESET VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xprp  preset_n PRESET VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Level-down replica
* ------------------------------------------------------------------------------
* feed switch; open in full mode so no current flows from VDDA
xfsn  feedn STACK_FULL VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 12 uA at tt from about 0.85 V across 67 kOhm of rhigh
xrn   feedn repn VSS rhigh w=0.5u l=24.33u
* 280 um in the stacks' 1 um fingers, so the narrow-width threshold shift matches
xrepn repn repn VSS VSS sg13_lv_nmos w=280u l=0.13u ng=280 as=53.8p ad=53.8p ps=392u pd=392u
* series switch; opens the replica from the line in full mode and preset
xsn   STACK_N weak repn VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rail switch; line to VDDA in full mode and preset. 8 um takes the line and its
* decoupling to within a few mV of VDDA in 20 ns at slow_cold, where 2 um left
* 1.1 uA of tail current 20 to 45 ns after STACK_FULL rose.
xrsn  STACK_N weak VDDA VDDA sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Level-up replica
* ------------------------------------------------------------------------------
* 140 um in the stacks' 1 um fingers; the slow rise of VDDC at slow_cold moves
* STACK_P longest, so this side gets twice the level-down replica's
* transconductance
xrepp repp repp VDDA VDDA sg13_lv_pmos w=140u l=0.13u ng=140 as=27.9p ad=27.9p ps=204.8u pd=204.8u
* 24 uA at tt from about 0.85 V across 33 kOhm of rhigh
xrp   repp feedp VSS rhigh w=0.5u l=12.17u
* feed switch; open in full mode
xfsp  feedp full_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* series switch, pMOS because the line sits near VDDA
xsp   STACK_P weak_n repp VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rail switch; line to VSS in full mode
xrsp  STACK_P STACK_FULL VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* preset switch; line to VDDA, level-up stacks off
xpsp  STACK_P preset_n VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Line decoupling
* ------------------------------------------------------------------------------
* HOLD's falling edge and the first rise of the row rails kick both lines within
* a nanosecond, faster than the replicas answer. MIM on each line takes the
* kick, STACK_P against VDDA and STACK_N against VSS, so that each drive holds
* against its own supply while VDDA sags. Each gets about 0.5 pF only, because
* 1 pF stretched the bias settling to 95 to 107 ns at slow_cold.
xdcp  STACK_P VDDA cap_cmim w=18u l=18u
xdcn  STACK_N VSS  cap_cmim w=18u l=18u
.ends stack_bias
