about = "period 10 requests a search after 8192 cycles"

# a 1 MHz clock keeps the count of 8192 cycles to 8.3 ms of simulated time; tau is scaled with it.
# The release at 60 us precedes cycle 61, so done rises on 78 and the request restarts the search
# on 61 + 8191

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 0.136
lsb_uv = 125.0
offset_mv = 4.4
trip_mv = 0.4

[sequence]
stop_us = 8275
en_us = [50]
ready_us = [60]
period = "10"
clock_us = 1.0

[expect]
code = 163
done_cycles = [78, 8269]
done_falls = [8252]
codes = [163, 163]
