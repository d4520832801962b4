* pin-current case: a bias mirror and a half block placed twice, each half holding one resistor array
.subckt bias ref da s b
XR ref ref s b sky130_fd_pr__nfet_01v8 w=4 l=1
XA da ref s b sky130_fd_pr__nfet_01v8 w=4 l=1
.ends bias
.subckt load pa na sub
XA pa na sub sky130_fd_pr__res_high_po_1p41 l=20.73
.ends load
.subckt lna_half a b vss
Xload a b vss load
.ends lna_half
.subckt lna ibias out vdd vss
Xbias ibias mid vss vss bias
Xone vdd mid vss lna_half
Xtwo vdd out
+ vss lna_half
.ends lna
