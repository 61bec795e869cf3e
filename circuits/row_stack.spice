* ------------------------------------------------------------------------------
* row_stack.spice : level-up and level-down stacks of one row
* ------------------------------------------------------------------------------
* Shared by the 16 cells of a row. The hold clamp keeps VDDC at VSS until the
* wake bias has settled, so no cell decides on the VDDA ramp.
.subckt row_stack VDDC VSSC STACK_P STACK_N HOLD VDDA VSS
* level-up; 4 um keeps the full-rail read drop under 20 mV
xup   VDDC STACK_P VDDA VDDA sg13_lv_pmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* level-down; 16 um holds VSSC bounce under 50 mV with 16 cells reading
xdown VSSC STACK_N VSS  VSS  sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=3.04p ps=19.4u pd=19.5u
* hold clamp; sinks the starved stack current of about 1 uA
xhold VDDC HOLD    VSS  VSS  sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
.ends row_stack
