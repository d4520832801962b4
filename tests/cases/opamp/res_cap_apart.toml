# a corner whose passives the kit's rescap files cannot pair
[[corner]]
name = "mixed"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "low"
