* B units drawn 10.5 um long against 10 um for A
.subckt cap_array ta tb bot sub
XA ta bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
XB tb bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10.5 m=12
XD sub sub sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20
.ends cap_array
