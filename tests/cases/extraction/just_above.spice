* case, extracted by Magic
.subckt case BL WL VDDC VSSC VSS
X0 VSSC STACK_N VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.35p ps=2.68u w=1u l=0.13u pre_layout=0
.ends case
