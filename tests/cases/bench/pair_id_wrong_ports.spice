* pair_id_nfet with a port missing, so the bench cannot instantiate it
.subckt pair_cc_nfet da db ga gb s b
XA da ga s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XB db gb s b sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
.ends pair_cc_nfet
.subckt pair_id_nfet da db ga gb s
XA da ga s 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XB db gb s 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
.ends pair_id_nfet
