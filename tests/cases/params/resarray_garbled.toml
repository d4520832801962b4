kind = "resarray"
name = "resarray_garbled"
w = 1.41
groups = { A = 2, B = 6
