* case, extracted by Magic
.subckt case BL WL VDDC VSSC VSS
X0 q qb VSSC VSS sg13_lv_nmos ad=0.102p pd=1.28u as=18.4658p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 q qb VSSC VSS sg13_lv_nmos ad=10.7976p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2 VSSC STACK_N VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
.ends case
