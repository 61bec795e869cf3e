.subckt array_core BL0 BLB0 VSS
C0 BL0 BLB0 3.4e-15
.ends
