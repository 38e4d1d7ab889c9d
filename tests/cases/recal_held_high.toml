about = "recal stays high for 21 cycles, past the end of the search it starts, and is served once"

# recal rises before cycle 25, done falls on 27 and rises on 44 while recal is still high, so a
# level rather than an edge would restart the search on 45

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = 9.7
trip_mv = 0.0

[sequence]
stop_us = 6000
en_us = [50]
ready_us = [60]
recal_us = [3000, 5600]

[expect]
code = 205
done_cycles = [18, 44]
done_falls = [27]
codes = [205, 205]
