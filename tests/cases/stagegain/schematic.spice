* small in-amp stage: R2, 2R1, R2 between the outputs, an input device on each junction and an output device on each output
.subckt stage outp outn vss
r2p outp fbp 1000
r1 fbp fbn 500
r2n fbn outn 1000
xinp vss fbp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xinn vss fbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xoutp outp vss vss vss sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
xoutn outn vss vss vss sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
.ends stage
