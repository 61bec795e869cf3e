* ------------------------------------------------------------------------------
* ns_half.spice : half of the noise-sensitive cell
* ------------------------------------------------------------------------------
* Pull-up source on the row rail VDDC, pull-down source on VSSC. The n-well is
* tied to VDDC, so while HOLD clamps the rails no well junction lifts OUT with
* the VDDA ramp. VDDA is not used and stays in the port list of every cell.
.subckt ns_half IN OUT BL WL VDDC VSSC VDDA VSS
* read ratio 2 against the access device at full rails
xpd  OUT IN  VSSC VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weakest pull-up that still holds a one through the read
xpu  OUT IN  VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* minimum access, the pull-down sets the read ratio
xacc BL  WL  OUT  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends ns_half
