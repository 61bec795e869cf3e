* stand-in harvest: the supply through a stand-in array core
.subckt array_core a b
* 1 kOhm, half the stand-in extraction's, so the current shows which one ran
rcore a b 1k
.ends array_core
vsupply vdd 0 {vdd}
xcore vdd 0 array_core
.control
op
let core_current = -i(vsupply)
print core_current
.endc
.end
