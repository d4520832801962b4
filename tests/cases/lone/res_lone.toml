# One res_high_po body between its two end dummies
kind = "resarray"
name = "res_lone"
w = 2.85
l = 5.0
groups = { A = 1 }
connection = "series"
pattern = "A"
dummies = 1
