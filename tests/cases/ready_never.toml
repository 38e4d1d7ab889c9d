about = "ready never rises, so the logic stays in reset"

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = -6.0
trip_mv = 0.0

[sequence]
stop_us = 1500
en_us = [50]
ready_us = []

[expect]
code = 128
done_cycles = []
