* ------------------------------------------------------------------------------
* wl_driver.spice : wordline driver, WL = SEL or ERASE
* ------------------------------------------------------------------------------
.subckt wl_driver SEL ERASE WL VDDA VSS

* ------------------------------------------------------------------------------
* NOR2
* ------------------------------------------------------------------------------
* two in series at 1 um, so the WL fall is about as quick as its rise
xpe   stack   ERASE VDDA VDDA sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same
xps   drive_n SEL   stack VDDA sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pulls drive_n low fast, so the WL rise starts early
xns   drive_n SEL   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same
xne   drive_n ERASE VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
* 2 um rises about 20 fF of wordline 10 to 90% well under 300 ps
xpo   WL      drive_n VDDA VDDA sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* half the pMOS, the fall has a whole precharge to settle
xno   WL      drive_n VSS  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends wl_driver
