* ------------------------------------------------------------------------------
* plain_half.spice : half of the plain 6T comparison cell
* ------------------------------------------------------------------------------
* Same lengths as ns_half. Widths are ns_half's times 3.1: the first comparison
* cell's factor of 2.1 scaled by the footprint it must match, ns_cell (2.20 by
* 4.40 um) plus a sixteenth of one row's stacks (16.6 by 4.40 um), 14.25 um2
* against the 9.63 um2 of the first drawn cell and its stacks.
.subckt plain_half IN OUT BL WL VDDA VSS
* 3.1 x 0.30 um, read ratio 2 kept
xpd  OUT IN  VSS  VSS  sg13_lv_nmos w=0.93u l=0.13u as=0.316p ad=0.316p ps=2.54u pd=2.54u
* 3.1 x 0.15 um
xpu  OUT IN  VDDA VDDA sg13_lv_pmos w=0.47u l=0.13u as=0.160p ad=0.160p ps=1.62u pd=1.62u
* 3.1 x 0.15 um
xacc BL  WL  OUT  VSS  sg13_lv_nmos w=0.47u l=0.13u as=0.160p ad=0.160p ps=1.62u pd=1.62u
.ends plain_half
