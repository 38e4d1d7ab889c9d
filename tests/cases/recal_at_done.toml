about = "a recal edge reaches the logic on the edge on which done rises, so the search restarts on the next edge"

# recal rises before cycle 16, so the synchronised edge is sampled on cycle 18 while done is still low

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = -0.4
trip_mv = 0.2

[sequence]
stop_us = 4900
en_us = [50]
ready_us = [60]
recal_us = [1900, 2300]

[expect]
code = 124
done_cycles = [18, 36]
done_falls = [19]
codes = [124, 124]
