* kit units of w 1.41, B drawn 0.2 um longer than A (14.3 against 14.1 um)
.subckt res_array pa na pb nb sub
XA1 pa a1 sub sky130_fd_pr__res_high_po_1p41 l=14.1
XA2 a1 na sub sky130_fd_pr__res_high_po_1p41 l=14.1
XB1 pb b1 sub sky130_fd_pr__res_high_po_1p41 l=14.3
XB2 b1 b2 sub sky130_fd_pr__res_high_po_1p41 l=14.3
XB3 b2 b3 sub sky130_fd_pr__res_high_po_1p41 l=14.3
XB4 b3 b4 sub sky130_fd_pr__res_high_po_1p41 l=14.3
XB5 b4 b5 sub sky130_fd_pr__res_high_po_1p41 l=14.3
XB6 b5 nb sub sky130_fd_pr__res_high_po_1p41 l=14.3
.ends res_array
