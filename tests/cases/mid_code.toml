about = "a raw offset just above zero keeps mid-code"

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = 0.05
trip_mv = 0.0

[sequence]
stop_us = 2400
en_us = [50]
ready_us = [60]

[expect]
code = 128
done_cycles = [18]
