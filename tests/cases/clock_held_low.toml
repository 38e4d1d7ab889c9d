about = "the clock stays low for four cycles in the search"

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = -5.1
trip_mv = 0.0

[sequence]
stop_us = 2900
en_us = [50]
ready_us = [60]
hold_level = "low"
hold_cycles = [8, 11]

[expect]
code = 87
done_cycles = [18]
