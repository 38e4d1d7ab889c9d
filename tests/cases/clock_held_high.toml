about = "the clock stays high across three cycles in the search"

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = 1.3
trip_mv = 0.3

[sequence]
stop_us = 2800
en_us = [50]
ready_us = [60]
hold_level = "high"
hold_cycles = [10, 13]

[expect]
code = 138
done_cycles = [18]
