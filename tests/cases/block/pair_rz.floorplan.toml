# two op-amp primitives and two routes, the base of the block generator's refusal cases
cell = "pair_rz"
sets = "../../../blocks/lna/opamp"
ports = ["d"]

[[instance]]
name = "pair"
cell = "opamp_pair"
at = [0.0, 0.0]

[[instance]]
name = "rz"
cell = "opamp_rz"
at = [30.0, 0.0]
orient = "FN"

[[route]]
net = "d"
layer = "m4"
width = 0.8
from = "pair.db"
to = "rz.pa"

[[route]]
net = "d"
layer = "m4"
width = 0.8
from = "rz.pa"
points = [[22.0, 10.31]]
to = [22.0, 30.0]
port = true
