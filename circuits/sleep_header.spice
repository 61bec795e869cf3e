* ------------------------------------------------------------------------------
* sleep_header.spice : power gate, decap and discharge clamps
* ------------------------------------------------------------------------------
* Driver and clamp gates run from the always-on VDD. The row rails have their
* own clamps in row_stack, on HOLD.
.subckt sleep_header VDDA STACK_P STACK_N SLEEP VDD VSS

* ------------------------------------------------------------------------------
* Always-on gate driver
* ------------------------------------------------------------------------------
* first stage at minimum logic size, pMOS doubled
xd1n  sleep_n SLEEP   VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1p  sleep_n SLEEP   VDD VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives about 60 fF of header gate in under 300 ps
xd2n  gate    sleep_n VSS VSS sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2p  gate    sleep_n VDD VDD sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Header
* ------------------------------------------------------------------------------
* thick oxide: a thin-oxide header of this width leaks more than the standby
* limit at the fast corner. 40 um restores VDDA between two row reads.
xhdr  VDDA gate VDD VDD sg13_hv_pmos w=40u l=0.45u ng=8 as=6.8p ad=7.6p ps=50u pd=51u

* ------------------------------------------------------------------------------
* Decap
* ------------------------------------------------------------------------------
* about 5 pF of MIM carries the charge of one row read
xcap  VDDA VSS cap_cmim w=57u l=57u

* ------------------------------------------------------------------------------
* Discharge clamps
* ------------------------------------------------------------------------------
* empties 5 pF of VDDA to under 1 mV within 160 ns
xcla  VDDA    gate VSS VSS sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* STACK_P carries about 0.7 pF with its decoupling, so 0.5 um empties it within
* the discharge
xclp  STACK_P gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Weak on purpose. While VDDA collapses, the level-down stacks must keep VSSC on
* VSS until the wordlines have fallen and the cell nodes float, or the nodes
* freeze further apart: 1 um left 64 mV between q and qb at the next HOLD
* release at tt, 0.15/0.5 um 20 mV. The line still reaches VSS within a few
* hundred ns of standby.
xcln  STACK_N gate VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sleep_header
