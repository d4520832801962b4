# l below the kit's minimum for nfet_01v8
kind = "pair"
name = "pair_bad_l"
device = "nfet_01v8"
w = 4.0
l = 0.145
fingers = 2
multiplicity = 4
pattern = "ABBA/BAAB"
dummies = 1
guard = "pplus"
