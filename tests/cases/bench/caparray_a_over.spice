* A 2.01 % over its drawn share of B: m scales a kit capacitor exactly, so m=4.0804 is 4 units and 2.01 %
.subckt cap_array ta tb bot sub
XA ta bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4.0804
XB tb bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12
XD sub sub sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20
.ends cap_array
