* B 1.01 % wide in the nfet mirror and 1.01 % narrow in the pfet mirror
* m scales a group's current exactly, so m=4.08 in place of 4 is 2 % more current
.subckt mirror_nfet ref da db dc s b
XR ref ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
XA da ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
XB db ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=8.0808
XC dc ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=16
.ends mirror_nfet
.subckt mirror_pfet ref da db dc s b
XR ref ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
XA da ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
XB db ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=7.9192
XC dc ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=16
.ends mirror_pfet
