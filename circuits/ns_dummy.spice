* ------------------------------------------------------------------------------
* ns_dummy.spice : dummy cell of the array's edge columns
* ------------------------------------------------------------------------------
* The bit cell in a tied stored state on the real row rails (q on VDDC, qb on
* VSSC, access gates on VSS), so each device is off or shorted and the dummy
* loads a starved row only with leakage.
.include ns_half.spice

.subckt ns_dummy BL BLB VDDC VSSC VDDA VSS
xleft  VSSC VDDC BL  VSS VDDC VSSC VDDA VSS ns_half
xright VDDC VSSC BLB VSS VDDC VSSC VDDA VSS ns_half
.ends ns_dummy
