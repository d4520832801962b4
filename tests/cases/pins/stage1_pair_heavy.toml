# stage-1 pair with the pad currents of the front end, drawn into a GDS of its own by the test
kind = "pair"
name = "stage1_pair"
device = "nfet_01v8_lvt"
w = 10.0
l = 1.0
fingers = 4
multiplicity = 20
pattern = "ABBA/BAAB"
dummies = 1
guard = "pplus"
currents = { s = 1.95, da = 1.0, db = 1.0 }
