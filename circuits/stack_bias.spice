* ------------------------------------------------------------------------------
* stack_bias.spice : wake bias of the row stacks
* ------------------------------------------------------------------------------
* The replicas are four row stacks wide at four times a row's current, so the
* bias lines carry a row's current density and settle four times faster.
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
* 4 uA at tt from about 0.85 V across 200 kOhm of rhigh
xrn   feedn repn VSS rhigh w=0.5u l=73u
* four row stacks of 16 um in parallel, in the stacks' 1 um fingers so the
* narrow-width threshold shift matches
xrepn repn repn VSS VSS sg13_lv_nmos w=64u l=0.13u ng=64 as=12.3p ad=12.3p ps=89.6u pd=89.6u
* series switch; opens the replica from the line in full mode and preset
xsn   STACK_N weak repn VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rail switch; line to VDDA in full mode and preset
xrsn  STACK_N weak VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Level-up replica
* ------------------------------------------------------------------------------
* four row stacks of 4 um in parallel, in the stacks' 1 um fingers
xrepp repp repp VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=16 as=3.19p ad=3.19p ps=23.4u pd=23.4u
* 4 uA at tt from about 0.85 V across 200 kOhm of rhigh
xrp   repp feedp VSS rhigh w=0.5u l=73u
* feed switch; open in full mode
xfsp  feedp full_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* series switch, pMOS because the line sits near VDDA
xsp   STACK_P weak_n repp VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rail switch; line to VSS in full mode
xrsp  STACK_P STACK_FULL VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* preset switch; line to VDDA, level-up stacks off
xpsp  STACK_P preset_n VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends stack_bias
