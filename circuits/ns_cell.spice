* ------------------------------------------------------------------------------
* ns_cell.spice : noise-sensitive 6T cell
* ------------------------------------------------------------------------------
.include ns_half.spice

.subckt ns_cell BL BLB WL VDDC VSSC VDDA VSS
xleft  qb q  BL  WL VDDC VSSC VDDA VSS ns_half
xright q  qb BLB WL VDDC VSSC VDDA VSS ns_half
.ends ns_cell
