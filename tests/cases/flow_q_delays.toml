# Hand-written q delay table for the reader's tests, in the layout that
# flow/make_q_delays.py writes

[tt]
min_ps = 40.59
max_ps = 52.38

[sdc]
min_ps    = 30.43
min_from  = "ff"
max_ps    = 74.29
max_from  = "ss"
