[tt]
largest_offset_mv = "nan"
largest_shift_mv = 0.1
