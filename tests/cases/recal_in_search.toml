about = "recal rises in the search, so a second search follows the first"

# the edge reaches the logic on cycle 11, is held while done is low, and restarts the search on
# cycle 19, after done rose on 18; done rises again 17 cycles later

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = -3.3
trip_mv = 0.0

[sequence]
stop_us = 4900
en_us = [50]
ready_us = [60]
recal_us = [1000, 1300]

[expect]
code = 101
done_cycles = [18, 36]
done_falls = [19]
codes = [101, 101]
