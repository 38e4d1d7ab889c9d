about = "en falls in the search and rises again, so the search starts over"

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = -8.3
trip_mv = 0.1

[sequence]
stop_us = 3800
en_us = [50, 1000, 1400]
ready_us = [60, 1000, 1410]

[expect]
code = 61
done_cycles = [29]
