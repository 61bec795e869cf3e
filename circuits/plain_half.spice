* ------------------------------------------------------------------------------
* plain_half.spice : half of the plain 6T comparison cell
* ------------------------------------------------------------------------------
* Same lengths as ns_half. Widths are ns_half's times 3.18: the first comparison
* cell's factor of 2.1 scaled by the footprint it must match, ns_cell (2.28 by
* 4.40 um) plus a sixteenth of one row's stacks (16.6 by 4.40 um), 14.60 um2
* against the 9.63 um2 of the first drawn cell and its stacks.
.subckt plain_half IN OUT BL WL VDDA VSS
* 3.18 x 0.30 um, read ratio 2 kept
xpd  OUT IN  VSS  VSS  sg13_lv_nmos w=0.95u l=0.13u as=0.323p ad=0.323p ps=2.58u pd=2.58u
* 3.18 x 0.15 um
xpu  OUT IN  VDDA VDDA sg13_lv_pmos w=0.48u l=0.13u as=0.163p ad=0.163p ps=1.64u pd=1.64u
* 3.18 x 0.15 um
xacc BL  WL  OUT  VSS  sg13_lv_nmos w=0.48u l=0.13u as=0.163p ad=0.163p ps=1.64u pd=1.64u
.ends plain_half
