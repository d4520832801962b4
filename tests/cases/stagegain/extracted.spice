* the same stage as extracted: 10 Ohm from each output drain to its network end, 5 Ohm on to the port,
* 3 Ohm along each junction to 2R1, and 2 Ohm of sense route to each input gate
.subckt stage outp outn vss
X0 outp__d1 vss vss vss sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
X1 outn__d1 vss vss vss sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
X2 vss fbp__g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X3 vss fbn__g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
Rw0 outp__d1 outp__n1 10
Rw1 outp__n1 outp 5
Rw2 outn__d1 outn__n1 10
Rw3 outn__n1 outn 5
R0 outp__n1 fbp__j1 1000
Rw4 fbp__j1 fbp__j2 3
R1 fbp__j2 fbn__j2 500
Rw5 fbn__j2 fbn__j1 3
R2 fbn__j1 outn__n1 1000
Rw6 fbp__j1 fbp__g1 2
Rw7 fbn__j1 fbn__g1 2
Cw0 fbp__g1 vss 1e-15
.ends stage
