about = "-2 mV of raw offset with the latch tripping above vref ends one code lower"

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = -2.0
trip_mv = 0.2

[sequence]
stop_us = 2400
en_us = [50]
ready_us = [60]

[expect]
code = 111
done_cycles = [18]
