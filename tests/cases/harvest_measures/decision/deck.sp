* decision
vrail rail 0 pwl(0 0 10n 0 60n 0.6 100n 0.6)
vsplit split 0 pwl(0 0 10n 0 60n 0.3 100n 0.3)
.tran 0.1n 100n
.control
set num_threads=1
run
let t_hold = 5.1e-09
let t_full = 9e-08
let lastdec = t_hold
let split = v(split)
let rail = v(rail)
let t_dec = 1e99
let excess = split - 0.9 * rail
meas tran t_dec when excess=0 rise=last from=$&t_hold to=$&t_full
let later = t_dec gt lastdec
let lastdec = later * t_dec + (1 - later) * lastdec
echo "decision $&t_dec $&lastdec" > harvest_data.txt
.endc
.end
