* ------------------------------------------------------------------------------
* plain_half_long.spice : plain_half of entropy attempt 2
* ------------------------------------------------------------------------------
* Lengths of ns_half_long. Widths are 1.57 times ns_half_long's, the gate area of
* the noise-sensitive cell plus a sixteenth of the unchanged row stacks.
.subckt plain_half IN OUT BL WL VDDA VSS
* 1.57 x 0.30 um
xpd  OUT IN  VSS  VSS  sg13_lv_nmos w=0.47u l=0.26u as=0.160p ad=0.160p ps=1.62u pd=1.62u
* 1.57 x 0.15 um
xpu  OUT IN  VDDA VDDA sg13_lv_pmos w=0.24u l=0.26u as=0.082p ad=0.082p ps=1.16u pd=1.16u
* 1.57 x 0.15 um, pull-down over access 1.51
xacc BL  WL  OUT  VSS  sg13_lv_nmos w=0.24u l=0.20u as=0.082p ad=0.082p ps=1.16u pd=1.16u
.ends plain_half
