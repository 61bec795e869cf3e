* case, extracted by Magic
.subckt case BL WL VDDC VSSC VSS
Cw0 q VSS 9.168e-17
.ends case
