* cap_array without its sub port, so the bench cannot instantiate it
.subckt cap_array ta tb bot
XA ta bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
XB tb bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12
.ends cap_array
