* amp: two primitives, a block on them and a block on that, called before it is defined
.subckt amp_pair da db ga gb s b
XA da ga s b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35
XB db gb s b sky130_fd_pr__nfet_01v8_lvt
+ w=8 l=0.35 m=2
.ends amp_pair

.subckt amp_rz pa na sub
XA pa na sub sky130_fd_pr__res_high_po_2p85 l=8
.ends amp_rz

.subckt stage inp inm out vdd vss
Xamp inp inm out vdd vss amp
.ends stage

.subckt amp inp inm out vdd vss
Xpair d1 out inm inp tail vss amp_pair
Xrz d1 out vss amp_rz
.ends amp
