about = "recal toggles while en is low and is still high when en rises, so no search follows but the one of en"

# en falls at 2600 us (done falls on cycle 21), recal pulses and rises again while the logic is in
# reset, and the release at 3410 us precedes cycle 28, so done rises on 45

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = 6.1
trip_mv = -0.3

[sequence]
stop_us = 6000
en_us = [50, 2600, 3400]
ready_us = [60, 2600, 3410]
recal_us = [2800, 3000, 3200]

[expect]
code = 176
done_cycles = [18, 45]
done_falls = [21]
codes = [176, 176]
