about = "the raw offset falls by 2.9 mV between two calibrations, and the second search ends at the code of the new offset"

# 1.3 mV ends at 128 + 10 and -1.6 mV at 128 - 13; recal rises before cycle 25, so the second search
# starts on 27 and ends on 44

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = 1.3
trip_mv = 0.0

[sequence]
stop_us = 5800
en_us = [50]
ready_us = [60]
recal_us = [3000, 3300]
drift_us = 2600
drift_mv = -2.9

[expect]
code = 115
done_cycles = [18, 44]
done_falls = [27]
codes = [138, 115]
