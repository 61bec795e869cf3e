* array_core, written by the coupling tests
.subckt array_core BL0 BL1 BLB0 BLB1 WL0 VDDA VSS
Xxr0c0a xr0c0_qb xr0c0_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c0b xr0c0_q xr0c0_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c1a xr0c1_qb xr0c1_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c1b xr0c1_q xr0c1_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 xr0c0_q xr0c1_qb 1.0e-18
Cw1 xr0c1_qb xr0c0_q 1.25e-18
Cw2 xr0c0_q xr0c1_qb 0.6e-18
.ends array_core
