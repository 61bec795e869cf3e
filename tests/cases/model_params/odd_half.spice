.subckt ns_half IN OUT BL WL VDDC VSSC VDDA VSS
xpd OUT IN VSSC VSS some_model w=1u
.ends ns_half
