# Bias mirror of the pin-current case
kind = "mirror"
name = "bias"
device = "nfet_01v8"
w = 4.0
l = 1.0
fingers = 2
reference = 1
outputs = { A = 2 }
pattern = "ARA"
dummies = 1
guard = "pplus"
# DC pin currents in mA, equal to the largest in the runs
currents = { da = 0.234, s = 0.244 }
