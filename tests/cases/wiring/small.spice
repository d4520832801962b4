* two nets split over several extraction nodes, and a second subcircuit
.subckt top a b vss
X0 a__n1 b__n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 a__n1 b__n2 1.5e-15
Cw1 b__n3 a__label0xt4 0.5f
Cw2 a__n1 vss 2e-15
Cw3 b vss 3.0e-15
.ends top
.subckt other a b
C9 a b 1e-12
.ends other
