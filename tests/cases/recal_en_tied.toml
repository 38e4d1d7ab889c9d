about = "en tied high through the supply ramp and recal high before ready, so exactly one search"

# the release at 60 us precedes cycle 1, so done rises on 18, and a level of recal taken as an edge
# would restart the search on 19

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = 2.7
trip_mv = 0.1

[sequence]
stop_us = 3000
en_us = []
en_tied = true
ready_us = [60]
recal_us = [30]

[expect]
code = 149
done_cycles = [18]
done_falls = []
codes = [149]
