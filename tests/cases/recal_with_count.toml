about = "a recal edge and the period 01 count request the search on the same edge, which is served once"

# recal rises before cycle 1022, so its edge is sampled on 1024 with the count's request; a request
# left held would restart the search again on 1042

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = 0.9
trip_mv = 0.0

[sequence]
stop_us = 130700
en_us = [50]
ready_us = [60]
recal_us = [127625, 128000]
period = "01"

[expect]
code = 135
done_cycles = [18, 1041]
done_falls = [1024]
codes = [135, 135]
