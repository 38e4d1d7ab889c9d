about = "period 11 requests a search after 65536 cycles"

# a 1 MHz clock keeps the count of 65536 cycles to 66 ms of simulated time; tau is scaled with it.
# The release at 60 us precedes cycle 61, so done rises on 78 and the request restarts the search
# on 61 + 65535

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 0.136
lsb_uv = 125.0
offset_mv = -12.2
trip_mv = 0.3

[sequence]
stop_us = 65620
en_us = [50]
ready_us = [60]
period = "11"
clock_us = 1.0

[expect]
code = 30
done_cycles = [78, 65613]
done_falls = [65596]
codes = [30, 30]
