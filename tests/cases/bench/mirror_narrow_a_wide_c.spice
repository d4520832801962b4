* A 1 % narrow and C 2 % wide in the nfet mirror, A 1 % wide and C 2 % narrow in the pfet mirror
* m scales a group's current exactly, so m=4.08 in place of 4 is 2 % more current
.subckt mirror_nfet ref da db dc s b
XR ref ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
XA da ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=3.96
XB db ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=8
XC dc ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=16.32
.ends mirror_nfet
.subckt mirror_pfet ref da db dc s b
XR ref ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
XA da ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=4.04
XB db ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=8
XC dc ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=15.68
.ends mirror_pfet
