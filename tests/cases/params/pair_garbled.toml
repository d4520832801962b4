name = "pair_garbled"
device = "nfet_01v8"
w = 4.0
l = [1.0
