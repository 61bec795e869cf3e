* ------------------------------------------------------------------------------
* row_decoder.spice : 4 to 16 row select with enable
* ------------------------------------------------------------------------------
* Every SEL is a NOR3 with WL_EN_n, so WL_EN low holds all rows low through
* address changes.
.subckt row_decoder A0 A1 A2 A3 WL_EN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDDA VSS

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
* minimum logic sizes, pMOS at 1.5 times the nMOS
xia0n    a0_n       A0        VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xia0p    a0_n       A0        VDDA       VDDA sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xia1n    a1_n       A1        VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xia1p    a1_n       A1        VDDA       VDDA sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xia2n    a2_n       A2        VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xia2p    a2_n       A2        VDDA       VDDA sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xia3n    a3_n       A3        VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xia3p    a3_n       A3        VDDA       VDDA sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* drives all 16 NOR3, so about three times the minimum
xienn    wl_en_n    WL_EN     VSS        VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xienp    wl_en_n    WL_EN     VDDA       VDDA sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u

* ------------------------------------------------------------------------------
* Predecoder A1:A0, active low
* ------------------------------------------------------------------------------
* series nMOS at 1.5 times the minimum, each line drives four NOR3
xlo0n1   prelo_n0   a1_n      lo_stack0  VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlo0n2   lo_stack0  a0_n      VSS        VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* minimum logic pull-ups
xlo0p1   prelo_n0   a1_n      VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo0p2   prelo_n0   a0_n      VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xlo1n1   prelo_n1   a1_n      lo_stack1  VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlo1n2   lo_stack1  A0        VSS        VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlo1p1   prelo_n1   a1_n      VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo1p2   prelo_n1   A0        VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xlo2n1   prelo_n2   A1        lo_stack2  VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlo2n2   lo_stack2  a0_n      VSS        VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlo2p1   prelo_n2   A1        VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo2p2   prelo_n2   a0_n      VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xlo3n1   prelo_n3   A1        lo_stack3  VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlo3n2   lo_stack3  A0        VSS        VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlo3p1   prelo_n3   A1        VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo3p2   prelo_n3   A0        VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Predecoder A3:A2, active low
* ------------------------------------------------------------------------------
* series nMOS at 1.5 times the minimum, each line drives four NOR3
xhi0n1   prehi_n0   a3_n      hi_stack0  VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xhi0n2   hi_stack0  a2_n      VSS        VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* minimum logic pull-ups
xhi0p1   prehi_n0   a3_n      VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi0p2   prehi_n0   a2_n      VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xhi1n1   prehi_n1   a3_n      hi_stack1  VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xhi1n2   hi_stack1  A2        VSS        VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xhi1p1   prehi_n1   a3_n      VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi1p2   prehi_n1   A2        VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xhi2n1   prehi_n2   A3        hi_stack2  VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xhi2n2   hi_stack2  a2_n      VSS        VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xhi2p1   prehi_n2   A3        VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi2p2   prehi_n2   a2_n      VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xhi3n1   prehi_n3   A3        hi_stack3  VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xhi3n2   hi_stack3  A2        VSS        VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xhi3p1   prehi_n3   A3        VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi3p2   prehi_n3   A2        VDDA       VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Row select NOR3
* ------------------------------------------------------------------------------
* Pull-up stack of three at 0.9 um, minimum nMOS. The WL_EN_n device sits
* next to SEL, so that address changes with the enable low cannot share the
* charge of the stack nodes onto SEL.

* Below the nMOS threshold (VDDA under about 0.45 V) no pull-down conducts,
* and SEL follows its capacitive divider between VDDA and VSS to about half
* of VDDA. The 50 mV hold is met once VDDA has settled, not on the ramp.

* row 0
xs0p1    s0_top     prehi_n0  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs0p2    s0_mid     prelo_n0  s0_top     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs0p3    SEL0       wl_en_n   s0_mid     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs0n1    SEL0       wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs0n2    SEL0       prehi_n0  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs0n3    SEL0       prelo_n0  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 1
xs1p1    s1_top     prehi_n0  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs1p2    s1_mid     prelo_n1  s1_top     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs1p3    SEL1       wl_en_n   s1_mid     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs1n1    SEL1       wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1n2    SEL1       prehi_n0  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1n3    SEL1       prelo_n1  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 2
xs2p1    s2_top     prehi_n0  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs2p2    s2_mid     prelo_n2  s2_top     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs2p3    SEL2       wl_en_n   s2_mid     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs2n1    SEL2       wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2n2    SEL2       prehi_n0  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2n3    SEL2       prelo_n2  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 3
xs3p1    s3_top     prehi_n0  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs3p2    s3_mid     prelo_n3  s3_top     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs3p3    SEL3       wl_en_n   s3_mid     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs3n1    SEL3       wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3n2    SEL3       prehi_n0  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3n3    SEL3       prelo_n3  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 4
xs4p1    s4_top     prehi_n1  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs4p2    s4_mid     prelo_n0  s4_top     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs4p3    SEL4       wl_en_n   s4_mid     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs4n1    SEL4       wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4n2    SEL4       prehi_n1  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4n3    SEL4       prelo_n0  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 5
xs5p1    s5_top     prehi_n1  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs5p2    s5_mid     prelo_n1  s5_top     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs5p3    SEL5       wl_en_n   s5_mid     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs5n1    SEL5       wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs5n2    SEL5       prehi_n1  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs5n3    SEL5       prelo_n1  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 6
xs6p1    s6_top     prehi_n1  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs6p2    s6_mid     prelo_n2  s6_top     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs6p3    SEL6       wl_en_n   s6_mid     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs6n1    SEL6       wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6n2    SEL6       prehi_n1  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6n3    SEL6       prelo_n2  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 7
xs7p1    s7_top     prehi_n1  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs7p2    s7_mid     prelo_n3  s7_top     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs7p3    SEL7       wl_en_n   s7_mid     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs7n1    SEL7       wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs7n2    SEL7       prehi_n1  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs7n3    SEL7       prelo_n3  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 8
xs8p1    s8_top     prehi_n2  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs8p2    s8_mid     prelo_n0  s8_top     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs8p3    SEL8       wl_en_n   s8_mid     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs8n1    SEL8       wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs8n2    SEL8       prehi_n2  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs8n3    SEL8       prelo_n0  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 9
xs9p1    s9_top     prehi_n2  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs9p2    s9_mid     prelo_n1  s9_top     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs9p3    SEL9       wl_en_n   s9_mid     VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs9n1    SEL9       wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs9n2    SEL9       prehi_n2  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs9n3    SEL9       prelo_n1  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 10
xs10p1   s10_top    prehi_n2  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs10p2   s10_mid    prelo_n2  s10_top    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs10p3   SEL10      wl_en_n   s10_mid    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs10n1   SEL10      wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs10n2   SEL10      prehi_n2  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs10n3   SEL10      prelo_n2  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 11
xs11p1   s11_top    prehi_n2  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs11p2   s11_mid    prelo_n3  s11_top    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs11p3   SEL11      wl_en_n   s11_mid    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs11n1   SEL11      wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs11n2   SEL11      prehi_n2  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs11n3   SEL11      prelo_n3  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 12
xs12p1   s12_top    prehi_n3  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs12p2   s12_mid    prelo_n0  s12_top    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs12p3   SEL12      wl_en_n   s12_mid    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs12n1   SEL12      wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs12n2   SEL12      prehi_n3  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs12n3   SEL12      prelo_n0  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 13
xs13p1   s13_top    prehi_n3  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs13p2   s13_mid    prelo_n1  s13_top    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs13p3   SEL13      wl_en_n   s13_mid    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs13n1   SEL13      wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs13n2   SEL13      prehi_n3  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs13n3   SEL13      prelo_n1  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 14
xs14p1   s14_top    prehi_n3  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs14p2   s14_mid    prelo_n2  s14_top    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs14p3   SEL14      wl_en_n   s14_mid    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs14n1   SEL14      wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs14n2   SEL14      prehi_n3  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs14n3   SEL14      prelo_n2  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row 15
xs15p1   s15_top    prehi_n3  VDDA       VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs15p2   s15_mid    prelo_n3  s15_top    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs15p3   SEL15      wl_en_n   s15_mid    VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs15n1   SEL15      wl_en_n   VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs15n2   SEL15      prehi_n3  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs15n3   SEL15      prelo_n3  VSS        VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends row_decoder
