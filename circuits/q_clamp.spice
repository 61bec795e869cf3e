* ------------------------------------------------------------------------------
* q_clamp.spice : always-on pull-down of one Q output
* ------------------------------------------------------------------------------
* The gate sits on the always-on SLEEP, so Q is held at VSS for as long as the
* latch behind it has no supply. SLEEP must stay low through every read.
.subckt q_clamp Q SLEEP VSS

* stronger than the 0.45 um latch pull-up it meets on a collapsing VDDA, and
* small next to the kit buffer that Q drives while awake
xclamp Q SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends q_clamp
