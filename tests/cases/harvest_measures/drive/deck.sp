* drive
vvdda xdut.vdda 0 1.2
vstackn xdut.stack_n 0 0.33
.tran 0.1n 100n
.control
set num_threads=1
run
let t_hold = 5.1e-09
let t_full = 9e-08
let lastdec = t_hold
let lastdec = 60n
let drive_p = v(xdut.vdda) - v(xdut.stack_p)
let drive_n = v(xdut.stack_n)
let drive_p_full = 1e99
let drive_n_full = 1e99
let drive_dev = 1e99
let full_at = t_full - 0.5n
meas tran drive_p_full find drive_p at=$&full_at
meas tran drive_n_full find drive_n at=$&full_at
let error_p = abs(drive_p - drive_p_full)
let error_n = abs(drive_n - drive_n_full)
let drive_error = (error_p gt error_n) * error_p + (error_p le error_n) * error_n
meas tran drive_dev max drive_error from=$&t_hold to=$&lastdec
echo "drive $&drive_p_full $&drive_n_full $&drive_dev $&lastdec" >> harvest_data.txt
.endc
.end
