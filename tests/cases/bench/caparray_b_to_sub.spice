* B 1 % over its drawn share, from 24.7 fF (1 % of 12 units of 206.045 fF) on its top plate to the dummies
.subckt cap_array ta tb bot sub
XA ta bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
XB tb bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12
CB tb sub 24.7254f
XD sub sub sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20
.ends cap_array
