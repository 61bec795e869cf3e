* ------------------------------------------------------------------------------
* ns_half_long.spice : ns_half of entropy attempt 2, doubled pair length
* ------------------------------------------------------------------------------
* Same ports, name and well tie (VDDC) as ns_half, so it stands in for it in the
* entropy bench.
.subckt ns_half IN OUT BL WL VDDC VSSC VDDA VSS
* pair length doubled to make gate capacitance dominate the node
xpd  OUT IN  VSSC VSS  sg13_lv_nmos w=0.30u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same length as the pull-down
xpu  OUT IN  VDDC VDDC sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.20 um keeps pull-down over access at 1.54 on full rails
xacc BL  WL  OUT  VSS  sg13_lv_nmos w=0.15u l=0.20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends ns_half
