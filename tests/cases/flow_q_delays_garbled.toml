# Hand-written q delay table with a value that is not a number

[sdc]
min_ps = "thirty"
max_ps = 74.29
