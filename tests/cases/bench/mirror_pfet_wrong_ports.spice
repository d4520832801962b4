* mirror_pfet without its dc port, so the bench cannot instantiate it
.subckt mirror_nfet ref da db dc s b
XR ref ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
XA da ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
XB db ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=8
XC dc ref s b sky130_fd_pr__nfet_01v8 w=2 l=2 m=16
.ends mirror_nfet
.subckt mirror_pfet ref da db s b
XR ref ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
XA da ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
XB db ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=8
XC db ref s b sky130_fd_pr__pfet_01v8 w=4 l=2 m=16
.ends mirror_pfet
