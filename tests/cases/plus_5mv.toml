about = "+5 mV of raw offset with a latch trip of +0.5 mV"

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = 5.03
trip_mv = 0.5

[sequence]
stop_us = 2400
en_us = [50]
ready_us = [60]

[expect]
code = 168
done_cycles = [18]
