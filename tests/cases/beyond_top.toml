about = "a raw offset beyond the trim range keeps every bit"

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = 20.0
trip_mv = 0.0

[sequence]
stop_us = 2400
en_us = [50]
ready_us = [60]

[expect]
code = 255
done_cycles = [18]
