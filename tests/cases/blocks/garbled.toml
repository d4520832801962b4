block = "lna"
[conditions
vdd_min = 1.62
