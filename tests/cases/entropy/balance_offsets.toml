[tt]
largest_offset_mv = -0.26
largest_shift_mv = 0.07
cell = "xr3c7"

[fast_hot]
largest_offset_mv = 0.19
largest_shift_mv = -0.44

[slow_cold]
largest_offset_mv = -0.33
