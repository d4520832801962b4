kind = "caparray"
name = "cap_garbled"
w = 10.0
groups = { A = 4, B = 12
