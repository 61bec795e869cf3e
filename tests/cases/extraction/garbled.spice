* case, extracted by Magic
.subckt case BL WL VDDC VSSC VSS
X0 q qb VSSC VSS sg13_lv_nmos ad=56.25f pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 q qb VSSC VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.1O2p ps=1.28u w=0.3u l=0.13u
.ends case
