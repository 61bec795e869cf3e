* ------------------------------------------------------------------------------
* precharge.spice : bitline precharge, equaliser and clamps
* ------------------------------------------------------------------------------
* PRE_N and BLCLAMP come from VDD, which is never below VDDA, so PRE_N high
* turns the pMOS fully off. BLCLAMP must only be asserted with PRE_N high.
.subckt precharge BL BLB PRE_N BLCLAMP VDDA VSS

* ------------------------------------------------------------------------------
* Precharge and equalise
* ------------------------------------------------------------------------------
* restores a discharged 20 fF bitline well within the 10 ns precharge
xpbl  BL  PRE_N VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same as the BL side
xpblb BLB PRE_N VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* shorts the pair so no offset is left for the sense amplifier
xeq   BL  PRE_N BLB  VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Bitline clamps
* ------------------------------------------------------------------------------
* Held on through erase, discharge, start and wake. An unpowered cell's q and qb
* float, and leakage from a bitline above VSS through mismatched access devices
* would split them before the cell decides.
* empties a 20 fF bitline to under 10 mV well within 10 ns
xebl  BL  BLCLAMP VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same as the BL side
xeblb BLB BLCLAMP VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends precharge
