about = "a raw offset at the bottom of the trim range ends at code 0"

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = -15.9
trip_mv = 0.0

[sequence]
stop_us = 2400
en_us = [50]
ready_us = [60]

[expect]
code = 0
done_cycles = [18]
