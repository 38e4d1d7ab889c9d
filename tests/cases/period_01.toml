about = "period 01 requests a search every 1024 cycles"

# the count starts at the release before cycle 1, so the requests restart the search on cycles 1024 and 2048

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = -7.7
trip_mv = -0.1

[sequence]
stop_us = 258500
en_us = [50]
ready_us = [60]
period = "01"

[expect]
code = 66
done_cycles = [18, 1041, 2065]
done_falls = [1024, 2048]
codes = [66, 66, 66]
