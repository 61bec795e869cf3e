* ------------------------------------------------------------------------------
* ns_dummy.spice : dummy cell of the array's edge columns
* ------------------------------------------------------------------------------
* The bit cell in a tied stored state on the real row rails: the gates of the
* qb half on VDDC and the access gates on VSS, so the cell's own pull-down holds
* qb at VSSC and its own pull-up holds q at VDDC. Each device is off or carries
* no current, and the dummy loads a starved row only with leakage. No storage
* node is strapped to a rail, which would leave a device with both diffusions
* on that rail.
.include ns_half.spice

.subckt ns_dummy BL BLB VDDC VSSC VDDA VSS
xleft  qb   q  BL  VSS VDDC VSSC VDDA VSS ns_half
xright VDDC qb BLB VSS VDDC VSSC VDDA VSS ns_half
.ends ns_dummy
