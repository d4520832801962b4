* a network netlist cut off before its end, for the extraction tests
.subckt inamp_network pa na pb nb pc nc sub
XA_0_0 pa na sub sky130_fd_pr__res_high_po_0p69 l=33.53
