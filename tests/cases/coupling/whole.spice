* array_core, written by the coupling tests
.subckt array_core BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS
Xxr0c0a xr0c0_qb xr0c0_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c0b xr0c0_q xr0c0_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c1a xr0c1_qb xr0c1_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c1b xr0c1_q xr0c1_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c2a xr0c2_qb xr0c2_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c2b xr0c2_q xr0c2_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c3a xr0c3_qb xr0c3_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c3b xr0c3_q xr0c3_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c4a xr0c4_qb xr0c4_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c4b xr0c4_q xr0c4_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c5a xr0c5_qb xr0c5_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c5b xr0c5_q xr0c5_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c6a xr0c6_qb xr0c6_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c6b xr0c6_q xr0c6_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c7a xr0c7_qb xr0c7_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c7b xr0c7_q xr0c7_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c8a xr0c8_qb xr0c8_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c8b xr0c8_q xr0c8_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c9a xr0c9_qb xr0c9_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c9b xr0c9_q xr0c9_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c10a xr0c10_qb xr0c10_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c10b xr0c10_q xr0c10_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c11a xr0c11_qb xr0c11_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c11b xr0c11_q xr0c11_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c12a xr0c12_qb xr0c12_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c12b xr0c12_q xr0c12_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c13a xr0c13_qb xr0c13_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c13b xr0c13_q xr0c13_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c14a xr0c14_qb xr0c14_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c14b xr0c14_q xr0c14_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c15a xr0c15_qb xr0c15_q vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr0c15b xr0c15_q xr0c15_qb vssc0 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c0a xr1c0_qb xr1c0_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c0b xr1c0_q xr1c0_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c1a xr1c1_qb xr1c1_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c1b xr1c1_q xr1c1_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c2a xr1c2_qb xr1c2_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c2b xr1c2_q xr1c2_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c3a xr1c3_qb xr1c3_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c3b xr1c3_q xr1c3_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c4a xr1c4_qb xr1c4_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c4b xr1c4_q xr1c4_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c5a xr1c5_qb xr1c5_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c5b xr1c5_q xr1c5_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c6a xr1c6_qb xr1c6_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c6b xr1c6_q xr1c6_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c7a xr1c7_qb xr1c7_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c7b xr1c7_q xr1c7_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c8a xr1c8_qb xr1c8_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c8b xr1c8_q xr1c8_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c9a xr1c9_qb xr1c9_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c9b xr1c9_q xr1c9_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c10a xr1c10_qb xr1c10_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c10b xr1c10_q xr1c10_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c11a xr1c11_qb xr1c11_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c11b xr1c11_q xr1c11_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c12a xr1c12_qb xr1c12_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c12b xr1c12_q xr1c12_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c13a xr1c13_qb xr1c13_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c13b xr1c13_q xr1c13_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c14a xr1c14_qb xr1c14_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c14b xr1c14_q xr1c14_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c15a xr1c15_qb xr1c15_q vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr1c15b xr1c15_q xr1c15_qb vssc1 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c0a xr2c0_qb xr2c0_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c0b xr2c0_q xr2c0_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c1a xr2c1_qb xr2c1_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c1b xr2c1_q xr2c1_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c2a xr2c2_qb xr2c2_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c2b xr2c2_q xr2c2_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c3a xr2c3_qb xr2c3_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c3b xr2c3_q xr2c3_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c4a xr2c4_qb xr2c4_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c4b xr2c4_q xr2c4_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c5a xr2c5_qb xr2c5_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c5b xr2c5_q xr2c5_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c6a xr2c6_qb xr2c6_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c6b xr2c6_q xr2c6_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c7a xr2c7_qb xr2c7_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c7b xr2c7_q xr2c7_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c8a xr2c8_qb xr2c8_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c8b xr2c8_q xr2c8_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c9a xr2c9_qb xr2c9_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c9b xr2c9_q xr2c9_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c10a xr2c10_qb xr2c10_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c10b xr2c10_q xr2c10_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c11a xr2c11_qb xr2c11_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c11b xr2c11_q xr2c11_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c12a xr2c12_qb xr2c12_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c12b xr2c12_q xr2c12_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c13a xr2c13_qb xr2c13_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c13b xr2c13_q xr2c13_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c14a xr2c14_qb xr2c14_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c14b xr2c14_q xr2c14_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c15a xr2c15_qb xr2c15_q vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr2c15b xr2c15_q xr2c15_qb vssc2 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c0a xr3c0_qb xr3c0_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c0b xr3c0_q xr3c0_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c1a xr3c1_qb xr3c1_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c1b xr3c1_q xr3c1_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c2a xr3c2_qb xr3c2_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c2b xr3c2_q xr3c2_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c3a xr3c3_qb xr3c3_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c3b xr3c3_q xr3c3_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c4a xr3c4_qb xr3c4_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c4b xr3c4_q xr3c4_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c5a xr3c5_qb xr3c5_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c5b xr3c5_q xr3c5_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c6a xr3c6_qb xr3c6_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c6b xr3c6_q xr3c6_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c7a xr3c7_qb xr3c7_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c7b xr3c7_q xr3c7_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c8a xr3c8_qb xr3c8_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c8b xr3c8_q xr3c8_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c9a xr3c9_qb xr3c9_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c9b xr3c9_q xr3c9_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c10a xr3c10_qb xr3c10_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c10b xr3c10_q xr3c10_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c11a xr3c11_qb xr3c11_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c11b xr3c11_q xr3c11_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c12a xr3c12_qb xr3c12_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c12b xr3c12_q xr3c12_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c13a xr3c13_qb xr3c13_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c13b xr3c13_q xr3c13_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c14a xr3c14_qb xr3c14_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c14b xr3c14_q xr3c14_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c15a xr3c15_qb xr3c15_q vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr3c15b xr3c15_q xr3c15_qb vssc3 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c0a xr4c0_qb xr4c0_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c0b xr4c0_q xr4c0_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c1a xr4c1_qb xr4c1_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c1b xr4c1_q xr4c1_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c2a xr4c2_qb xr4c2_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c2b xr4c2_q xr4c2_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c3a xr4c3_qb xr4c3_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c3b xr4c3_q xr4c3_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c4a xr4c4_qb xr4c4_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c4b xr4c4_q xr4c4_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c5a xr4c5_qb xr4c5_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c5b xr4c5_q xr4c5_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c6a xr4c6_qb xr4c6_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c6b xr4c6_q xr4c6_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c7a xr4c7_qb xr4c7_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c7b xr4c7_q xr4c7_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c8a xr4c8_qb xr4c8_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c8b xr4c8_q xr4c8_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c9a xr4c9_qb xr4c9_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c9b xr4c9_q xr4c9_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c10a xr4c10_qb xr4c10_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c10b xr4c10_q xr4c10_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c11a xr4c11_qb xr4c11_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c11b xr4c11_q xr4c11_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c12a xr4c12_qb xr4c12_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c12b xr4c12_q xr4c12_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c13a xr4c13_qb xr4c13_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c13b xr4c13_q xr4c13_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c14a xr4c14_qb xr4c14_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c14b xr4c14_q xr4c14_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c15a xr4c15_qb xr4c15_q vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr4c15b xr4c15_q xr4c15_qb vssc4 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c0a xr5c0_qb xr5c0_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c0b xr5c0_q xr5c0_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c1a xr5c1_qb xr5c1_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c1b xr5c1_q xr5c1_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c2a xr5c2_qb xr5c2_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c2b xr5c2_q xr5c2_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c3a xr5c3_qb xr5c3_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c3b xr5c3_q xr5c3_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c4a xr5c4_qb xr5c4_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c4b xr5c4_q xr5c4_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c5a xr5c5_qb xr5c5_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c5b xr5c5_q xr5c5_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c6a xr5c6_qb xr5c6_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c6b xr5c6_q xr5c6_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c7a xr5c7_qb xr5c7_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c7b xr5c7_q xr5c7_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c8a xr5c8_qb xr5c8_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c8b xr5c8_q xr5c8_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c9a xr5c9_qb xr5c9_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c9b xr5c9_q xr5c9_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c10a xr5c10_qb xr5c10_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c10b xr5c10_q xr5c10_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c11a xr5c11_qb xr5c11_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c11b xr5c11_q xr5c11_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c12a xr5c12_qb xr5c12_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c12b xr5c12_q xr5c12_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c13a xr5c13_qb xr5c13_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c13b xr5c13_q xr5c13_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c14a xr5c14_qb xr5c14_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c14b xr5c14_q xr5c14_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c15a xr5c15_qb xr5c15_q vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr5c15b xr5c15_q xr5c15_qb vssc5 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c0a xr6c0_qb xr6c0_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c0b xr6c0_q xr6c0_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c1a xr6c1_qb xr6c1_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c1b xr6c1_q xr6c1_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c2a xr6c2_qb xr6c2_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c2b xr6c2_q xr6c2_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c3a xr6c3_qb xr6c3_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c3b xr6c3_q xr6c3_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c4a xr6c4_qb xr6c4_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c4b xr6c4_q xr6c4_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c5a xr6c5_qb xr6c5_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c5b xr6c5_q xr6c5_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c6a xr6c6_qb xr6c6_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c6b xr6c6_q xr6c6_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c7a xr6c7_qb xr6c7_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c7b xr6c7_q xr6c7_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c8a xr6c8_qb xr6c8_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c8b xr6c8_q xr6c8_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c9a xr6c9_qb xr6c9_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c9b xr6c9_q xr6c9_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c10a xr6c10_qb xr6c10_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c10b xr6c10_q xr6c10_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c11a xr6c11_qb xr6c11_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c11b xr6c11_q xr6c11_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c12a xr6c12_qb xr6c12_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c12b xr6c12_q xr6c12_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c13a xr6c13_qb xr6c13_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c13b xr6c13_q xr6c13_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c14a xr6c14_qb xr6c14_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c14b xr6c14_q xr6c14_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c15a xr6c15_qb xr6c15_q vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr6c15b xr6c15_q xr6c15_qb vssc6 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c0a xr7c0_qb xr7c0_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c0b xr7c0_q xr7c0_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c1a xr7c1_qb xr7c1_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c1b xr7c1_q xr7c1_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c2a xr7c2_qb xr7c2_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c2b xr7c2_q xr7c2_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c3a xr7c3_qb xr7c3_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c3b xr7c3_q xr7c3_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c4a xr7c4_qb xr7c4_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c4b xr7c4_q xr7c4_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c5a xr7c5_qb xr7c5_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c5b xr7c5_q xr7c5_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c6a xr7c6_qb xr7c6_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c6b xr7c6_q xr7c6_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c7a xr7c7_qb xr7c7_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c7b xr7c7_q xr7c7_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c8a xr7c8_qb xr7c8_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c8b xr7c8_q xr7c8_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c9a xr7c9_qb xr7c9_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c9b xr7c9_q xr7c9_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c10a xr7c10_qb xr7c10_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c10b xr7c10_q xr7c10_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c11a xr7c11_qb xr7c11_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c11b xr7c11_q xr7c11_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c12a xr7c12_qb xr7c12_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c12b xr7c12_q xr7c12_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c13a xr7c13_qb xr7c13_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c13b xr7c13_q xr7c13_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c14a xr7c14_qb xr7c14_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c14b xr7c14_q xr7c14_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c15a xr7c15_qb xr7c15_q vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr7c15b xr7c15_q xr7c15_qb vssc7 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c0a xr8c0_qb xr8c0_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c0b xr8c0_q xr8c0_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c1a xr8c1_qb xr8c1_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c1b xr8c1_q xr8c1_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c2a xr8c2_qb xr8c2_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c2b xr8c2_q xr8c2_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c3a xr8c3_qb xr8c3_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c3b xr8c3_q xr8c3_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c4a xr8c4_qb xr8c4_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c4b xr8c4_q xr8c4_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c5a xr8c5_qb xr8c5_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c5b xr8c5_q xr8c5_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c6a xr8c6_qb xr8c6_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c6b xr8c6_q xr8c6_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c7a xr8c7_qb xr8c7_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c7b xr8c7_q xr8c7_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c8a xr8c8_qb xr8c8_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c8b xr8c8_q xr8c8_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c9a xr8c9_qb xr8c9_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c9b xr8c9_q xr8c9_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c10a xr8c10_qb xr8c10_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c10b xr8c10_q xr8c10_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c11a xr8c11_qb xr8c11_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c11b xr8c11_q xr8c11_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c12a xr8c12_qb xr8c12_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c12b xr8c12_q xr8c12_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c13a xr8c13_qb xr8c13_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c13b xr8c13_q xr8c13_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c14a xr8c14_qb xr8c14_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c14b xr8c14_q xr8c14_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c15a xr8c15_qb xr8c15_q vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr8c15b xr8c15_q xr8c15_qb vssc8 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c0a xr9c0_qb xr9c0_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c0b xr9c0_q xr9c0_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c1a xr9c1_qb xr9c1_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c1b xr9c1_q xr9c1_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c2a xr9c2_qb xr9c2_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c2b xr9c2_q xr9c2_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c3a xr9c3_qb xr9c3_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c3b xr9c3_q xr9c3_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c4a xr9c4_qb xr9c4_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c4b xr9c4_q xr9c4_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c5a xr9c5_qb xr9c5_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c5b xr9c5_q xr9c5_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c6a xr9c6_qb xr9c6_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c6b xr9c6_q xr9c6_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c7a xr9c7_qb xr9c7_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c7b xr9c7_q xr9c7_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c8a xr9c8_qb xr9c8_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c8b xr9c8_q xr9c8_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c9a xr9c9_qb xr9c9_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c9b xr9c9_q xr9c9_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c10a xr9c10_qb xr9c10_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c10b xr9c10_q xr9c10_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c11a xr9c11_qb xr9c11_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c11b xr9c11_q xr9c11_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c12a xr9c12_qb xr9c12_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c12b xr9c12_q xr9c12_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c13a xr9c13_qb xr9c13_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c13b xr9c13_q xr9c13_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c14a xr9c14_qb xr9c14_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c14b xr9c14_q xr9c14_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c15a xr9c15_qb xr9c15_q vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr9c15b xr9c15_q xr9c15_qb vssc9 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c0a xr10c0_qb xr10c0_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c0b xr10c0_q xr10c0_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c1a xr10c1_qb xr10c1_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c1b xr10c1_q xr10c1_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c2a xr10c2_qb xr10c2_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c2b xr10c2_q xr10c2_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c3a xr10c3_qb xr10c3_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c3b xr10c3_q xr10c3_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c4a xr10c4_qb xr10c4_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c4b xr10c4_q xr10c4_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c5a xr10c5_qb xr10c5_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c5b xr10c5_q xr10c5_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c6a xr10c6_qb xr10c6_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c6b xr10c6_q xr10c6_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c7a xr10c7_qb xr10c7_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c7b xr10c7_q xr10c7_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c8a xr10c8_qb xr10c8_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c8b xr10c8_q xr10c8_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c9a xr10c9_qb xr10c9_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c9b xr10c9_q xr10c9_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c10a xr10c10_qb xr10c10_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c10b xr10c10_q xr10c10_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c11a xr10c11_qb xr10c11_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c11b xr10c11_q xr10c11_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c12a xr10c12_qb xr10c12_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c12b xr10c12_q xr10c12_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c13a xr10c13_qb xr10c13_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c13b xr10c13_q xr10c13_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c14a xr10c14_qb xr10c14_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c14b xr10c14_q xr10c14_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c15a xr10c15_qb xr10c15_q vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr10c15b xr10c15_q xr10c15_qb vssc10 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c0a xr11c0_qb xr11c0_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c0b xr11c0_q xr11c0_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c1a xr11c1_qb xr11c1_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c1b xr11c1_q xr11c1_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c2a xr11c2_qb xr11c2_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c2b xr11c2_q xr11c2_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c3a xr11c3_qb xr11c3_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c3b xr11c3_q xr11c3_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c4a xr11c4_qb xr11c4_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c4b xr11c4_q xr11c4_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c5a xr11c5_qb xr11c5_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c5b xr11c5_q xr11c5_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c6a xr11c6_qb xr11c6_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c6b xr11c6_q xr11c6_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c7a xr11c7_qb xr11c7_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c7b xr11c7_q xr11c7_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c8a xr11c8_qb xr11c8_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c8b xr11c8_q xr11c8_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c9a xr11c9_qb xr11c9_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c9b xr11c9_q xr11c9_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c10a xr11c10_qb xr11c10_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c10b xr11c10_q xr11c10_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c11a xr11c11_qb xr11c11_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c11b xr11c11_q xr11c11_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c12a xr11c12_qb xr11c12_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c12b xr11c12_q xr11c12_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c13a xr11c13_qb xr11c13_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c13b xr11c13_q xr11c13_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c14a xr11c14_qb xr11c14_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c14b xr11c14_q xr11c14_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c15a xr11c15_qb xr11c15_q vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr11c15b xr11c15_q xr11c15_qb vssc11 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c0a xr12c0_qb xr12c0_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c0b xr12c0_q xr12c0_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c1a xr12c1_qb xr12c1_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c1b xr12c1_q xr12c1_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c2a xr12c2_qb xr12c2_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c2b xr12c2_q xr12c2_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c3a xr12c3_qb xr12c3_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c3b xr12c3_q xr12c3_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c4a xr12c4_qb xr12c4_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c4b xr12c4_q xr12c4_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c5a xr12c5_qb xr12c5_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c5b xr12c5_q xr12c5_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c6a xr12c6_qb xr12c6_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c6b xr12c6_q xr12c6_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c7a xr12c7_qb xr12c7_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c7b xr12c7_q xr12c7_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c8a xr12c8_qb xr12c8_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c8b xr12c8_q xr12c8_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c9a xr12c9_qb xr12c9_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c9b xr12c9_q xr12c9_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c10a xr12c10_qb xr12c10_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c10b xr12c10_q xr12c10_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c11a xr12c11_qb xr12c11_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c11b xr12c11_q xr12c11_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c12a xr12c12_qb xr12c12_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c12b xr12c12_q xr12c12_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c13a xr12c13_qb xr12c13_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c13b xr12c13_q xr12c13_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c14a xr12c14_qb xr12c14_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c14b xr12c14_q xr12c14_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c15a xr12c15_qb xr12c15_q vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr12c15b xr12c15_q xr12c15_qb vssc12 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c0a xr13c0_qb xr13c0_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c0b xr13c0_q xr13c0_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c1a xr13c1_qb xr13c1_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c1b xr13c1_q xr13c1_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c2a xr13c2_qb xr13c2_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c2b xr13c2_q xr13c2_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c3a xr13c3_qb xr13c3_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c3b xr13c3_q xr13c3_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c4a xr13c4_qb xr13c4_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c4b xr13c4_q xr13c4_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c5a xr13c5_qb xr13c5_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c5b xr13c5_q xr13c5_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c6a xr13c6_qb xr13c6_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c6b xr13c6_q xr13c6_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c7a xr13c7_qb xr13c7_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c7b xr13c7_q xr13c7_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c8a xr13c8_qb xr13c8_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c8b xr13c8_q xr13c8_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c9a xr13c9_qb xr13c9_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c9b xr13c9_q xr13c9_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c10a xr13c10_qb xr13c10_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c10b xr13c10_q xr13c10_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c11a xr13c11_qb xr13c11_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c11b xr13c11_q xr13c11_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c12a xr13c12_qb xr13c12_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c12b xr13c12_q xr13c12_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c13a xr13c13_qb xr13c13_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c13b xr13c13_q xr13c13_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c14a xr13c14_qb xr13c14_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c14b xr13c14_q xr13c14_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c15a xr13c15_qb xr13c15_q vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr13c15b xr13c15_q xr13c15_qb vssc13 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c0a xr14c0_qb xr14c0_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c0b xr14c0_q xr14c0_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c1a xr14c1_qb xr14c1_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c1b xr14c1_q xr14c1_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c2a xr14c2_qb xr14c2_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c2b xr14c2_q xr14c2_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c3a xr14c3_qb xr14c3_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c3b xr14c3_q xr14c3_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c4a xr14c4_qb xr14c4_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c4b xr14c4_q xr14c4_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c5a xr14c5_qb xr14c5_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c5b xr14c5_q xr14c5_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c6a xr14c6_qb xr14c6_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c6b xr14c6_q xr14c6_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c7a xr14c7_qb xr14c7_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c7b xr14c7_q xr14c7_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c8a xr14c8_qb xr14c8_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c8b xr14c8_q xr14c8_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c9a xr14c9_qb xr14c9_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c9b xr14c9_q xr14c9_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c10a xr14c10_qb xr14c10_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c10b xr14c10_q xr14c10_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c11a xr14c11_qb xr14c11_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c11b xr14c11_q xr14c11_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c12a xr14c12_qb xr14c12_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c12b xr14c12_q xr14c12_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c13a xr14c13_qb xr14c13_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c13b xr14c13_q xr14c13_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c14a xr14c14_qb xr14c14_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c14b xr14c14_q xr14c14_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c15a xr14c15_qb xr14c15_q vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr14c15b xr14c15_q xr14c15_qb vssc14 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c0a xr15c0_qb xr15c0_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c0b xr15c0_q xr15c0_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c1a xr15c1_qb xr15c1_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c1b xr15c1_q xr15c1_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c2a xr15c2_qb xr15c2_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c2b xr15c2_q xr15c2_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c3a xr15c3_qb xr15c3_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c3b xr15c3_q xr15c3_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c4a xr15c4_qb xr15c4_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c4b xr15c4_q xr15c4_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c5a xr15c5_qb xr15c5_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c5b xr15c5_q xr15c5_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c6a xr15c6_qb xr15c6_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c6b xr15c6_q xr15c6_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c7a xr15c7_qb xr15c7_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c7b xr15c7_q xr15c7_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c8a xr15c8_qb xr15c8_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c8b xr15c8_q xr15c8_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c9a xr15c9_qb xr15c9_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c9b xr15c9_q xr15c9_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c10a xr15c10_qb xr15c10_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c10b xr15c10_q xr15c10_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c11a xr15c11_qb xr15c11_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c11b xr15c11_q xr15c11_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c12a xr15c12_qb xr15c12_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c12b xr15c12_q xr15c12_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c13a xr15c13_qb xr15c13_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c13b xr15c13_q xr15c13_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c14a xr15c14_qb xr15c14_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c14b xr15c14_q xr15c14_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c15a xr15c15_qb xr15c15_q vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Xxr15c15b xr15c15_q xr15c15_qb vssc15 VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 xr0c0_q BLB0 56.27e-18
Cw1 xr0c0_qb BL0 56.27e-18
Cw2 xr0c1_q BLB1 56.27e-18
Cw3 xr0c1_qb BL1 56.27e-18
Cw4 xr0c2_q BLB2 56.27e-18
Cw5 xr0c2_qb BL2 56.27e-18
Cw6 xr0c3_q BLB3 56.27e-18
Cw7 xr0c3_qb BL3 56.27e-18
Cw8 xr0c4_q BLB4 56.27e-18
Cw9 xr0c4_qb BL4 56.27e-18
Cw10 xr0c5_q BLB5 56.27e-18
Cw11 xr0c5_qb BL5 56.27e-18
Cw12 xr0c6_q BLB6 56.27e-18
Cw13 xr0c6_qb BL6 56.27e-18
Cw14 xr0c7_q BLB7 56.27e-18
Cw15 xr0c7_qb BL7 56.27e-18
Cw16 xr0c8_q BLB8 56.27e-18
Cw17 xr0c8_qb BL8 56.27e-18
Cw18 xr0c9_q BLB9 56.27e-18
Cw19 xr0c9_qb BL9 56.27e-18
Cw20 xr0c10_q BLB10 56.27e-18
Cw21 xr0c10_qb BL10 56.27e-18
Cw22 xr0c11_q BLB11 56.27e-18
Cw23 xr0c11_qb BL11 56.27e-18
Cw24 xr0c12_q BLB12 56.27e-18
Cw25 xr0c12_qb BL12 56.27e-18
Cw26 xr0c13_q BLB13 56.27e-18
Cw27 xr0c13_qb BL13 56.27e-18
Cw28 xr0c14_q BLB14 56.27e-18
Cw29 xr0c14_qb BL14 56.27e-18
Cw30 xr0c15_q BLB15 56.27e-18
Cw31 xr0c15_qb BL15 56.27e-18
Cw32 xr1c0_q BLB0 56.27e-18
Cw33 xr1c0_qb BL0 56.27e-18
Cw34 xr1c1_q BLB1 56.27e-18
Cw35 xr1c1_qb BL1 56.27e-18
Cw36 xr1c2_q BLB2 56.27e-18
Cw37 xr1c2_qb BL2 56.27e-18
Cw38 xr1c3_q BLB3 56.27e-18
Cw39 xr1c3_qb BL3 56.27e-18
Cw40 xr1c4_q BLB4 56.27e-18
Cw41 xr1c4_qb BL4 56.27e-18
Cw42 xr1c5_q BLB5 56.27e-18
Cw43 xr1c5_qb BL5 56.27e-18
Cw44 xr1c6_q BLB6 56.27e-18
Cw45 xr1c6_qb BL6 56.27e-18
Cw46 xr1c7_q BLB7 56.27e-18
Cw47 xr1c7_qb BL7 56.27e-18
Cw48 xr1c8_q BLB8 56.27e-18
Cw49 xr1c8_qb BL8 56.27e-18
Cw50 xr1c9_q BLB9 56.27e-18
Cw51 xr1c9_qb BL9 56.27e-18
Cw52 xr1c10_q BLB10 56.27e-18
Cw53 xr1c10_qb BL10 56.27e-18
Cw54 xr1c11_q BLB11 56.27e-18
Cw55 xr1c11_qb BL11 56.27e-18
Cw56 xr1c12_q BLB12 56.27e-18
Cw57 xr1c12_qb BL12 56.27e-18
Cw58 xr1c13_q BLB13 56.27e-18
Cw59 xr1c13_qb BL13 56.27e-18
Cw60 xr1c14_q BLB14 56.27e-18
Cw61 xr1c14_qb BL14 56.27e-18
Cw62 xr1c15_q BLB15 56.27e-18
Cw63 xr1c15_qb BL15 56.27e-18
Cw64 xr2c0_q BLB0 56.27e-18
Cw65 xr2c0_qb BL0 56.27e-18
Cw66 xr2c1_q BLB1 56.27e-18
Cw67 xr2c1_qb BL1 56.27e-18
Cw68 xr2c2_q BLB2 56.27e-18
Cw69 xr2c2_qb BL2 56.27e-18
Cw70 xr2c3_q BLB3 56.27e-18
Cw71 xr2c3_qb BL3 56.27e-18
Cw72 xr2c4_q BLB4 56.27e-18
Cw73 xr2c4_qb BL4 56.27e-18
Cw74 xr2c5_q BLB5 56.27e-18
Cw75 xr2c5_qb BL5 56.27e-18
Cw76 xr2c6_q BLB6 56.27e-18
Cw77 xr2c6_qb BL6 56.27e-18
Cw78 xr2c7_q BLB7 56.27e-18
Cw79 xr2c7_qb BL7 56.27e-18
Cw80 xr2c8_q BLB8 56.27e-18
Cw81 xr2c8_qb BL8 56.27e-18
Cw82 xr2c9_q BLB9 56.27e-18
Cw83 xr2c9_qb BL9 56.27e-18
Cw84 xr2c10_q BLB10 56.27e-18
Cw85 xr2c10_qb BL10 56.27e-18
Cw86 xr2c11_q BLB11 56.27e-18
Cw87 xr2c11_qb BL11 56.27e-18
Cw88 xr2c12_q BLB12 56.27e-18
Cw89 xr2c12_qb BL12 56.27e-18
Cw90 xr2c13_q BLB13 56.27e-18
Cw91 xr2c13_qb BL13 56.27e-18
Cw92 xr2c14_q BLB14 56.27e-18
Cw93 xr2c14_qb BL14 56.27e-18
Cw94 xr2c15_q BLB15 56.27e-18
Cw95 xr2c15_qb BL15 56.27e-18
Cw96 xr3c0_q BLB0 56.27e-18
Cw97 xr3c0_qb BL0 56.27e-18
Cw98 xr3c1_q BLB1 56.27e-18
Cw99 xr3c1_qb BL1 56.27e-18
Cw100 xr3c2_q BLB2 56.27e-18
Cw101 xr3c2_qb BL2 56.27e-18
Cw102 xr3c3_q BLB3 56.27e-18
Cw103 xr3c3_qb BL3 56.27e-18
Cw104 xr3c4_q BLB4 56.27e-18
Cw105 xr3c4_qb BL4 56.27e-18
Cw106 xr3c5_q BLB5 56.27e-18
Cw107 xr3c5_qb BL5 56.27e-18
Cw108 xr3c6_q BLB6 56.27e-18
Cw109 xr3c6_qb BL6 56.27e-18
Cw110 xr3c7_q BLB7 56.27e-18
Cw111 xr3c7_qb BL7 56.27e-18
Cw112 xr3c8_q BLB8 56.27e-18
Cw113 xr3c8_qb BL8 56.27e-18
Cw114 xr3c9_q BLB9 56.27e-18
Cw115 xr3c9_qb BL9 56.27e-18
Cw116 xr3c10_q BLB10 56.27e-18
Cw117 xr3c10_qb BL10 56.27e-18
Cw118 xr3c11_q BLB11 56.27e-18
Cw119 xr3c11_qb BL11 56.27e-18
Cw120 xr3c12_q BLB12 56.27e-18
Cw121 xr3c12_qb BL12 56.27e-18
Cw122 xr3c13_q BLB13 56.27e-18
Cw123 xr3c13_qb BL13 56.27e-18
Cw124 xr3c14_q BLB14 56.27e-18
Cw125 xr3c14_qb BL14 56.27e-18
Cw126 xr3c15_q BLB15 56.27e-18
Cw127 xr3c15_qb BL15 56.27e-18
Cw128 xr4c0_q BLB0 56.27e-18
Cw129 xr4c0_qb BL0 56.27e-18
Cw130 xr4c1_q BLB1 56.27e-18
Cw131 xr4c1_qb BL1 56.27e-18
Cw132 xr4c2_q BLB2 56.27e-18
Cw133 xr4c2_qb BL2 56.27e-18
Cw134 xr4c3_q BLB3 56.27e-18
Cw135 xr4c3_qb BL3 56.27e-18
Cw136 xr4c4_q BLB4 56.27e-18
Cw137 xr4c4_qb BL4 56.27e-18
Cw138 xr4c5_q BLB5 56.27e-18
Cw139 xr4c5_qb BL5 56.27e-18
Cw140 xr4c6_q BLB6 56.27e-18
Cw141 xr4c6_qb BL6 56.27e-18
Cw142 xr4c7_q BLB7 56.27e-18
Cw143 xr4c7_qb BL7 56.27e-18
Cw144 xr4c8_q BLB8 56.27e-18
Cw145 xr4c8_qb BL8 56.27e-18
Cw146 xr4c9_q BLB9 56.27e-18
Cw147 xr4c9_qb BL9 56.27e-18
Cw148 xr4c10_q BLB10 56.27e-18
Cw149 xr4c10_qb BL10 56.27e-18
Cw150 xr4c11_q BLB11 56.27e-18
Cw151 xr4c11_qb BL11 56.27e-18
Cw152 xr4c12_q BLB12 56.27e-18
Cw153 xr4c12_qb BL12 56.27e-18
Cw154 xr4c13_q BLB13 56.27e-18
Cw155 xr4c13_qb BL13 56.27e-18
Cw156 xr4c14_q BLB14 56.27e-18
Cw157 xr4c14_qb BL14 56.27e-18
Cw158 xr4c15_q BLB15 56.27e-18
Cw159 xr4c15_qb BL15 56.27e-18
Cw160 xr5c0_q BLB0 56.27e-18
Cw161 xr5c0_qb BL0 56.27e-18
Cw162 xr5c1_q BLB1 56.27e-18
Cw163 xr5c1_qb BL1 56.27e-18
Cw164 xr5c2_q BLB2 56.27e-18
Cw165 xr5c2_qb BL2 56.27e-18
Cw166 xr5c3_q BLB3 56.27e-18
Cw167 xr5c3_qb BL3 56.27e-18
Cw168 xr5c4_q BLB4 56.27e-18
Cw169 xr5c4_qb BL4 56.27e-18
Cw170 xr5c5_q BLB5 56.27e-18
Cw171 xr5c5_qb BL5 56.27e-18
Cw172 xr5c6_q BLB6 56.27e-18
Cw173 xr5c6_qb BL6 56.27e-18
Cw174 xr5c7_q BLB7 56.27e-18
Cw175 xr5c7_qb BL7 56.27e-18
Cw176 xr5c8_q BLB8 56.27e-18
Cw177 xr5c8_qb BL8 56.27e-18
Cw178 xr5c9_q BLB9 56.27e-18
Cw179 xr5c9_qb BL9 56.27e-18
Cw180 xr5c10_q BLB10 56.27e-18
Cw181 xr5c10_qb BL10 56.27e-18
Cw182 xr5c11_q BLB11 56.27e-18
Cw183 xr5c11_qb BL11 56.27e-18
Cw184 xr5c12_q BLB12 56.27e-18
Cw185 xr5c12_qb BL12 56.27e-18
Cw186 xr5c13_q BLB13 56.27e-18
Cw187 xr5c13_qb BL13 56.27e-18
Cw188 xr5c14_q BLB14 56.27e-18
Cw189 xr5c14_qb BL14 56.27e-18
Cw190 xr5c15_q BLB15 56.27e-18
Cw191 xr5c15_qb BL15 56.27e-18
Cw192 xr6c0_q BLB0 56.27e-18
Cw193 xr6c0_qb BL0 56.27e-18
Cw194 xr6c1_q BLB1 56.27e-18
Cw195 xr6c1_qb BL1 56.27e-18
Cw196 xr6c2_q BLB2 56.27e-18
Cw197 xr6c2_qb BL2 56.27e-18
Cw198 xr6c3_q BLB3 56.27e-18
Cw199 xr6c3_qb BL3 56.27e-18
Cw200 xr6c4_q BLB4 56.27e-18
Cw201 xr6c4_qb BL4 56.27e-18
Cw202 xr6c5_q BLB5 56.27e-18
Cw203 xr6c5_qb BL5 56.27e-18
Cw204 xr6c6_q BLB6 56.27e-18
Cw205 xr6c6_qb BL6 56.27e-18
Cw206 xr6c7_q BLB7 56.27e-18
Cw207 xr6c7_qb BL7 56.27e-18
Cw208 xr6c8_q BLB8 56.27e-18
Cw209 xr6c8_qb BL8 56.27e-18
Cw210 xr6c9_q BLB9 56.27e-18
Cw211 xr6c9_qb BL9 56.27e-18
Cw212 xr6c10_q BLB10 56.27e-18
Cw213 xr6c10_qb BL10 56.27e-18
Cw214 xr6c11_q BLB11 56.27e-18
Cw215 xr6c11_qb BL11 56.27e-18
Cw216 xr6c12_q BLB12 56.27e-18
Cw217 xr6c12_qb BL12 56.27e-18
Cw218 xr6c13_q BLB13 56.27e-18
Cw219 xr6c13_qb BL13 56.27e-18
Cw220 xr6c14_q BLB14 56.27e-18
Cw221 xr6c14_qb BL14 56.27e-18
Cw222 xr6c15_q BLB15 56.27e-18
Cw223 xr6c15_qb BL15 56.27e-18
Cw224 xr7c0_q BLB0 56.27e-18
Cw225 xr7c0_qb BL0 56.27e-18
Cw226 xr7c1_q BLB1 56.27e-18
Cw227 xr7c1_qb BL1 56.27e-18
Cw228 xr7c2_q BLB2 56.27e-18
Cw229 xr7c2_qb BL2 56.27e-18
Cw230 xr7c3_q BLB3 56.27e-18
Cw231 xr7c3_qb BL3 56.27e-18
Cw232 xr7c4_q BLB4 56.27e-18
Cw233 xr7c4_qb BL4 56.27e-18
Cw234 xr7c5_q BLB5 56.27e-18
Cw235 xr7c5_qb BL5 56.27e-18
Cw236 xr7c6_q BLB6 56.27e-18
Cw237 xr7c6_qb BL6 56.27e-18
Cw238 xr7c7_q BLB7 56.27e-18
Cw239 xr7c7_qb BL7 56.27e-18
Cw240 xr7c8_q BLB8 56.27e-18
Cw241 xr7c8_qb BL8 56.27e-18
Cw242 xr7c9_q BLB9 56.27e-18
Cw243 xr7c9_qb BL9 56.27e-18
Cw244 xr7c10_q BLB10 56.27e-18
Cw245 xr7c10_qb BL10 56.27e-18
Cw246 xr7c11_q BLB11 56.27e-18
Cw247 xr7c11_qb BL11 56.27e-18
Cw248 xr7c12_q BLB12 56.27e-18
Cw249 xr7c12_qb BL12 56.27e-18
Cw250 xr7c13_q BLB13 56.27e-18
Cw251 xr7c13_qb BL13 56.27e-18
Cw252 xr7c14_q BLB14 56.27e-18
Cw253 xr7c14_qb BL14 56.27e-18
Cw254 xr7c15_q BLB15 56.27e-18
Cw255 xr7c15_qb BL15 56.27e-18
Cw256 xr8c0_q BLB0 56.27e-18
Cw257 xr8c0_qb BL0 56.27e-18
Cw258 xr8c1_q BLB1 56.27e-18
Cw259 xr8c1_qb BL1 56.27e-18
Cw260 xr8c2_q BLB2 56.27e-18
Cw261 xr8c2_qb BL2 56.27e-18
Cw262 xr8c3_q BLB3 56.27e-18
Cw263 xr8c3_qb BL3 56.27e-18
Cw264 xr8c4_q BLB4 56.27e-18
Cw265 xr8c4_qb BL4 56.27e-18
Cw266 xr8c5_q BLB5 56.27e-18
Cw267 xr8c5_qb BL5 56.27e-18
Cw268 xr8c6_q BLB6 56.27e-18
Cw269 xr8c6_qb BL6 56.27e-18
Cw270 xr8c7_q BLB7 56.27e-18
Cw271 xr8c7_qb BL7 56.27e-18
Cw272 xr8c8_q BLB8 56.27e-18
Cw273 xr8c8_qb BL8 56.27e-18
Cw274 xr8c9_q BLB9 56.27e-18
Cw275 xr8c9_qb BL9 56.27e-18
Cw276 xr8c10_q BLB10 56.27e-18
Cw277 xr8c10_qb BL10 56.27e-18
Cw278 xr8c11_q BLB11 56.27e-18
Cw279 xr8c11_qb BL11 56.27e-18
Cw280 xr8c12_q BLB12 56.27e-18
Cw281 xr8c12_qb BL12 56.27e-18
Cw282 xr8c13_q BLB13 56.27e-18
Cw283 xr8c13_qb BL13 56.27e-18
Cw284 xr8c14_q BLB14 56.27e-18
Cw285 xr8c14_qb BL14 56.27e-18
Cw286 xr8c15_q BLB15 56.27e-18
Cw287 xr8c15_qb BL15 56.27e-18
Cw288 xr9c0_q BLB0 56.27e-18
Cw289 xr9c0_qb BL0 56.27e-18
Cw290 xr9c1_q BLB1 56.27e-18
Cw291 xr9c1_qb BL1 56.27e-18
Cw292 xr9c2_q BLB2 56.27e-18
Cw293 xr9c2_qb BL2 56.27e-18
Cw294 xr9c3_q BLB3 56.27e-18
Cw295 xr9c3_qb BL3 56.27e-18
Cw296 xr9c4_q BLB4 56.27e-18
Cw297 xr9c4_qb BL4 56.27e-18
Cw298 xr9c5_q BLB5 56.27e-18
Cw299 xr9c5_qb BL5 56.27e-18
Cw300 xr9c6_q BLB6 56.27e-18
Cw301 xr9c6_qb BL6 56.27e-18
Cw302 xr9c7_q BLB7 56.27e-18
Cw303 xr9c7_qb BL7 56.27e-18
Cw304 xr9c8_q BLB8 56.27e-18
Cw305 xr9c8_qb BL8 56.27e-18
Cw306 xr9c9_q BLB9 56.27e-18
Cw307 xr9c9_qb BL9 56.27e-18
Cw308 xr9c10_q BLB10 56.27e-18
Cw309 xr9c10_qb BL10 56.27e-18
Cw310 xr9c11_q BLB11 56.27e-18
Cw311 xr9c11_qb BL11 56.27e-18
Cw312 xr9c12_q BLB12 56.27e-18
Cw313 xr9c12_qb BL12 56.27e-18
Cw314 xr9c13_q BLB13 56.27e-18
Cw315 xr9c13_qb BL13 56.27e-18
Cw316 xr9c14_q BLB14 56.27e-18
Cw317 xr9c14_qb BL14 56.27e-18
Cw318 xr9c15_q BLB15 56.27e-18
Cw319 xr9c15_qb BL15 56.27e-18
Cw320 xr10c0_q BLB0 56.27e-18
Cw321 xr10c0_qb BL0 56.27e-18
Cw322 xr10c1_q BLB1 56.27e-18
Cw323 xr10c1_qb BL1 56.27e-18
Cw324 xr10c2_q BLB2 56.27e-18
Cw325 xr10c2_qb BL2 56.27e-18
Cw326 xr10c3_q BLB3 56.27e-18
Cw327 xr10c3_qb BL3 56.27e-18
Cw328 xr10c4_q BLB4 56.27e-18
Cw329 xr10c4_qb BL4 56.27e-18
Cw330 xr10c5_q BLB5 56.27e-18
Cw331 xr10c5_qb BL5 56.27e-18
Cw332 xr10c6_q BLB6 56.27e-18
Cw333 xr10c6_qb BL6 56.27e-18
Cw334 xr10c7_q BLB7 56.27e-18
Cw335 xr10c7_qb BL7 56.27e-18
Cw336 xr10c8_q BLB8 56.27e-18
Cw337 xr10c8_qb BL8 56.27e-18
Cw338 xr10c9_q BLB9 56.27e-18
Cw339 xr10c9_qb BL9 56.27e-18
Cw340 xr10c10_q BLB10 56.27e-18
Cw341 xr10c10_qb BL10 56.27e-18
Cw342 xr10c11_q BLB11 56.27e-18
Cw343 xr10c11_qb BL11 56.27e-18
Cw344 xr10c12_q BLB12 56.27e-18
Cw345 xr10c12_qb BL12 56.27e-18
Cw346 xr10c13_q BLB13 56.27e-18
Cw347 xr10c13_qb BL13 56.27e-18
Cw348 xr10c14_q BLB14 56.27e-18
Cw349 xr10c14_qb BL14 56.27e-18
Cw350 xr10c15_q BLB15 56.27e-18
Cw351 xr10c15_qb BL15 56.27e-18
Cw352 xr11c0_q BLB0 56.27e-18
Cw353 xr11c0_qb BL0 56.27e-18
Cw354 xr11c1_q BLB1 56.27e-18
Cw355 xr11c1_qb BL1 56.27e-18
Cw356 xr11c2_q BLB2 56.27e-18
Cw357 xr11c2_qb BL2 56.27e-18
Cw358 xr11c3_q BLB3 56.27e-18
Cw359 xr11c3_qb BL3 56.27e-18
Cw360 xr11c4_q BLB4 56.27e-18
Cw361 xr11c4_qb BL4 56.27e-18
Cw362 xr11c5_q BLB5 56.27e-18
Cw363 xr11c5_qb BL5 56.27e-18
Cw364 xr11c6_q BLB6 56.27e-18
Cw365 xr11c6_qb BL6 56.27e-18
Cw366 xr11c7_q BLB7 56.27e-18
Cw367 xr11c7_qb BL7 56.27e-18
Cw368 xr11c8_q BLB8 56.27e-18
Cw369 xr11c8_qb BL8 56.27e-18
Cw370 xr11c9_q BLB9 56.27e-18
Cw371 xr11c9_qb BL9 56.27e-18
Cw372 xr11c10_q BLB10 56.27e-18
Cw373 xr11c10_qb BL10 56.27e-18
Cw374 xr11c11_q BLB11 56.27e-18
Cw375 xr11c11_qb BL11 56.27e-18
Cw376 xr11c12_q BLB12 56.27e-18
Cw377 xr11c12_qb BL12 56.27e-18
Cw378 xr11c13_q BLB13 56.27e-18
Cw379 xr11c13_qb BL13 56.27e-18
Cw380 xr11c14_q BLB14 56.27e-18
Cw381 xr11c14_qb BL14 56.27e-18
Cw382 xr11c15_q BLB15 56.27e-18
Cw383 xr11c15_qb BL15 56.27e-18
Cw384 xr12c0_q BLB0 56.27e-18
Cw385 xr12c0_qb BL0 56.27e-18
Cw386 xr12c1_q BLB1 56.27e-18
Cw387 xr12c1_qb BL1 56.27e-18
Cw388 xr12c2_q BLB2 56.27e-18
Cw389 xr12c2_qb BL2 56.27e-18
Cw390 xr12c3_q BLB3 56.27e-18
Cw391 xr12c3_qb BL3 56.27e-18
Cw392 xr12c4_q BLB4 56.27e-18
Cw393 xr12c4_qb BL4 56.27e-18
Cw394 xr12c5_q BLB5 56.27e-18
Cw395 xr12c5_qb BL5 56.27e-18
Cw396 xr12c6_q BLB6 56.27e-18
Cw397 xr12c6_qb BL6 56.27e-18
Cw398 xr12c7_q BLB7 56.27e-18
Cw399 xr12c7_qb BL7 56.27e-18
Cw400 xr12c8_q BLB8 56.27e-18
Cw401 xr12c8_qb BL8 56.27e-18
Cw402 xr12c9_q BLB9 56.27e-18
Cw403 xr12c9_qb BL9 56.27e-18
Cw404 xr12c10_q BLB10 56.27e-18
Cw405 xr12c10_qb BL10 56.27e-18
Cw406 xr12c11_q BLB11 56.27e-18
Cw407 xr12c11_qb BL11 56.27e-18
Cw408 xr12c12_q BLB12 56.27e-18
Cw409 xr12c12_qb BL12 56.27e-18
Cw410 xr12c13_q BLB13 56.27e-18
Cw411 xr12c13_qb BL13 56.27e-18
Cw412 xr12c14_q BLB14 56.27e-18
Cw413 xr12c14_qb BL14 56.27e-18
Cw414 xr12c15_q BLB15 56.27e-18
Cw415 xr12c15_qb BL15 56.27e-18
Cw416 xr13c0_q BLB0 56.27e-18
Cw417 xr13c0_qb BL0 56.27e-18
Cw418 xr13c1_q BLB1 56.27e-18
Cw419 xr13c1_qb BL1 56.27e-18
Cw420 xr13c2_q BLB2 56.27e-18
Cw421 xr13c2_qb BL2 56.27e-18
Cw422 xr13c3_q BLB3 56.27e-18
Cw423 xr13c3_qb BL3 56.27e-18
Cw424 xr13c4_q BLB4 56.27e-18
Cw425 xr13c4_qb BL4 56.27e-18
Cw426 xr13c5_q BLB5 56.27e-18
Cw427 xr13c5_qb BL5 56.27e-18
Cw428 xr13c6_q BLB6 56.27e-18
Cw429 xr13c6_qb BL6 56.27e-18
Cw430 xr13c7_q BLB7 56.27e-18
Cw431 xr13c7_qb BL7 56.27e-18
Cw432 xr13c8_q BLB8 56.27e-18
Cw433 xr13c8_qb BL8 56.27e-18
Cw434 xr13c9_q BLB9 56.27e-18
Cw435 xr13c9_qb BL9 56.27e-18
Cw436 xr13c10_q BLB10 56.27e-18
Cw437 xr13c10_qb BL10 56.27e-18
Cw438 xr13c11_q BLB11 56.27e-18
Cw439 xr13c11_qb BL11 56.27e-18
Cw440 xr13c12_q BLB12 56.27e-18
Cw441 xr13c12_qb BL12 56.27e-18
Cw442 xr13c13_q BLB13 56.27e-18
Cw443 xr13c13_qb BL13 56.27e-18
Cw444 xr13c14_q BLB14 56.27e-18
Cw445 xr13c14_qb BL14 56.27e-18
Cw446 xr13c15_q BLB15 56.27e-18
Cw447 xr13c15_qb BL15 56.27e-18
Cw448 xr14c0_q BLB0 56.27e-18
Cw449 xr14c0_qb BL0 56.27e-18
Cw450 xr14c1_q BLB1 56.27e-18
Cw451 xr14c1_qb BL1 56.27e-18
Cw452 xr14c2_q BLB2 56.27e-18
Cw453 xr14c2_qb BL2 56.27e-18
Cw454 xr14c3_q BLB3 56.27e-18
Cw455 xr14c3_qb BL3 56.27e-18
Cw456 xr14c4_q BLB4 56.27e-18
Cw457 xr14c4_qb BL4 56.27e-18
Cw458 xr14c5_q BLB5 56.27e-18
Cw459 xr14c5_qb BL5 56.27e-18
Cw460 xr14c6_q BLB6 56.27e-18
Cw461 xr14c6_qb BL6 56.27e-18
Cw462 xr14c7_q BLB7 56.27e-18
Cw463 xr14c7_qb BL7 56.27e-18
Cw464 xr14c8_q BLB8 56.27e-18
Cw465 xr14c8_qb BL8 56.27e-18
Cw466 xr14c9_q BLB9 56.27e-18
Cw467 xr14c9_qb BL9 56.27e-18
Cw468 xr14c10_q BLB10 56.27e-18
Cw469 xr14c10_qb BL10 56.27e-18
Cw470 xr14c11_q BLB11 56.27e-18
Cw471 xr14c11_qb BL11 56.27e-18
Cw472 xr14c12_q BLB12 56.27e-18
Cw473 xr14c12_qb BL12 56.27e-18
Cw474 xr14c13_q BLB13 56.27e-18
Cw475 xr14c13_qb BL13 56.27e-18
Cw476 xr14c14_q BLB14 56.27e-18
Cw477 xr14c14_qb BL14 56.27e-18
Cw478 xr14c15_q BLB15 56.27e-18
Cw479 xr14c15_qb BL15 56.27e-18
Cw480 xr15c0_q BLB0 56.27e-18
Cw481 xr15c0_qb BL0 56.27e-18
Cw482 xr15c1_q BLB1 56.27e-18
Cw483 xr15c1_qb BL1 56.27e-18
Cw484 xr15c2_q BLB2 56.27e-18
Cw485 xr15c2_qb BL2 56.27e-18
Cw486 xr15c3_q BLB3 56.27e-18
Cw487 xr15c3_qb BL3 56.27e-18
Cw488 xr15c4_q BLB4 56.27e-18
Cw489 xr15c4_qb BL4 56.27e-18
Cw490 xr15c5_q BLB5 56.27e-18
Cw491 xr15c5_qb BL5 56.27e-18
Cw492 xr15c6_q BLB6 56.27e-18
Cw493 xr15c6_qb BL6 56.27e-18
Cw494 xr15c7_q BLB7 56.27e-18
Cw495 xr15c7_qb BL7 56.27e-18
Cw496 xr15c8_q BLB8 56.27e-18
Cw497 xr15c8_qb BL8 56.27e-18
Cw498 xr15c9_q BLB9 56.27e-18
Cw499 xr15c9_qb BL9 56.27e-18
Cw500 xr15c10_q BLB10 56.27e-18
Cw501 xr15c10_qb BL10 56.27e-18
Cw502 xr15c11_q BLB11 56.27e-18
Cw503 xr15c11_qb BL11 56.27e-18
Cw504 xr15c12_q BLB12 56.27e-18
Cw505 xr15c12_qb BL12 56.27e-18
Cw506 xr15c13_q BLB13 56.27e-18
Cw507 xr15c13_qb BL13 56.27e-18
Cw508 xr15c14_q BLB14 56.27e-18
Cw509 xr15c14_qb BL14 56.27e-18
Cw510 xr15c15_q BLB15 56.27e-18
Cw511 xr15c15_qb BL15 56.27e-18
Cw512 xr3c7_q xr3c6_qb 2.85e-18
Cw513 xr9c2_qb vssc9 1.5e-18
.ends array_core
