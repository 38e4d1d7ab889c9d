about = "en falls in the search and stays low, so the code returns to mid-code and done never rises"

[model]
gain = 20.0
noise_gain = 21.0
tau_us = 17.0
lsb_uv = 125.0
offset_mv = 4.2
trip_mv = 0.0

[sequence]
stop_us = 1500
en_us = [50, 900]
ready_us = [60, 900]

[expect]
code = 128
done_cycles = []
