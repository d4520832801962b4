* pair_id_nfet with 1 Ohm in series with the b half's source, pair_cc_nfet as drawn
.subckt pair_cc_nfet da db ga gb s b
XA da ga s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XB db gb s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
.ends pair_cc_nfet
.subckt pair_id_nfet da db ga gb s b
XA da ga s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XB db gb sb b sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
RB sb s 1
.ends pair_id_nfet
