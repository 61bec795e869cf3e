* ------------------------------------------------------------------------------
* row_stack.spice : level-up and level-down stacks of one row
* ------------------------------------------------------------------------------
* Shared by the 16 cells of a row. The hold clamp keeps VDDC at VSS until the
* wake bias has settled, so no cell decides on the VDDA ramp.
.subckt row_stack VDDC VSSC STACK_P STACK_N HOLD VDDA VSS
* level-up; 4 um keeps the full-rail read drop under 20 mV. Drawn as four
* 1 um fingers to fit the row pitch.
xup   VDDC STACK_P VDDA VDDA sg13_lv_pmos w=4u  l=0.13u ng=4  as=0.91p ad=0.91p ps=6.82u  pd=6.82u
* level-down; 16 um holds VSSC bounce under 50 mV with 16 cells reading.
* Drawn as sixteen 1 um fingers to fit the row pitch.
xdown VSSC STACK_N VSS  VSS  sg13_lv_nmos w=16u l=0.13u ng=16 as=3.19p ad=3.19p ps=23.4u pd=23.4u
* hold clamp; sinks the starved stack current of about 1 uA
xhold VDDC HOLD    VSS  VSS  sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
.ends row_stack
