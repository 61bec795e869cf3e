* case, extracted by Magic
.subckt case BL WL VDDC VSSC VSS
X0 q qb VSSC VSS sg13_lv_nmos ad=56.25f pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 VSSC STACK_N VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 q VSS 9.168e-17
.ends case
