* A 2.01 % under its drawn share of B
.subckt cap_array ta tb bot sub
XA ta bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=3.9196
XB tb bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12
XD sub sub sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20
.ends cap_array
