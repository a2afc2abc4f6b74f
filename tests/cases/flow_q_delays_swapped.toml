# Hand-written q delay table whose shortest delay exceeds its longest

[sdc]
min_ps = 74.29
max_ps = 30.43
