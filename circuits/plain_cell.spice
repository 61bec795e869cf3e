* ------------------------------------------------------------------------------
* plain_cell.spice : plain 6T comparison cell
* ------------------------------------------------------------------------------
.include plain_half.spice

.subckt plain_cell BL BLB WL VDDA VSS
xleft  qb q  BL  WL VDDA VSS plain_half
xright q  qb BLB WL VDDA VSS plain_half
.ends plain_cell
