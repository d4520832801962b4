# Resistor array of the pin-current case, once in each half
kind = "resarray"
name = "load"
w = 1.41
l = 20.73
groups = { A = 1 }
connection = "series"
pattern = "A"
dummies = 1
currents = { pa = 0.15, na = 0.15 }
