# One pfet device of four units over two rows, its gate driven on ref from outside
kind = "mirror"
name = "mirror_lone_pfet"
device = "pfet_01v8"
w = 4.0
l = 1.0
fingers = 2
reference = 0
outputs = { A = 4 }
pattern = "AA/AA"
dummies = 1
guard = "nwell"
