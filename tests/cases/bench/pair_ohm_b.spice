* pair_cc_nfet with 1 Ohm in series with the b half's source
.subckt pair_cc_nfet da db ga gb s b
XA da ga s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XB db gb sb b sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
RB sb s 1
.ends pair_cc_nfet
