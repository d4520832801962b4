# One MIM capacitor of four units inside a ring of dummies
kind = "caparray"
name = "cap_lone"
w = 5.0
l = 5.0
groups = { A = 4 }
pattern = "AA/AA"
dummies = 1
