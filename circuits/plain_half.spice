* ------------------------------------------------------------------------------
* plain_half.spice : half of the plain 6T comparison cell
* ------------------------------------------------------------------------------
* Same lengths as ns_half. Widths are ns_half's times 2.1, so that the cell's
* footprint equals ns_cell plus a sixteenth of one row's stacks and clamp.
.subckt plain_half IN OUT BL WL VDDA VSS
* 2.1 x 0.30 um, read ratio 2 kept
xpd  OUT IN  VSS  VSS  sg13_lv_nmos w=0.63u l=0.13u as=0.214p ad=0.214p ps=1.94u pd=1.94u
* 2.1 x 0.15 um
xpu  OUT IN  VDDA VDDA sg13_lv_pmos w=0.31u l=0.13u as=0.105p ad=0.105p ps=1.30u pd=1.30u
* 2.1 x 0.15 um
xacc BL  WL  OUT  VSS  sg13_lv_nmos w=0.31u l=0.13u as=0.105p ad=0.105p ps=1.30u pd=1.30u
.ends plain_half
