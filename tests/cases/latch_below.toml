about = "a latch trip of -2.5 mV raises the code by its share of an LSB"

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = 3.0
trip_mv = -2.5

[sequence]
stop_us = 2400
en_us = [50]
ready_us = [60]

[expect]
code = 152
done_cycles = [18]
