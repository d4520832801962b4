* lna_opamp in the form Magic extracts, one finger a group and a dummy of each kind
.subckt lna_opamp vdd vss inp inm
+ out ibias
X0 d1__label0xt0 inm__label1xt0 tail__label2xt0 vss__label3xt0 sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.35
X1 tail__label2xt1 inm__label1xt1 d1__label0xt1 vss__label3xt1 sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.35
X2 d2__label4xt0 inp__label5xt0 tail__label2xt2 vss__label3xt2 sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.35
X3 vss__label3xt3 vss__label3xt4 vss__label3xt5 vss__label3xt6 sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=0 ps=0 w=8 l=0.35
X4 d1__label0xt2 d1__label0xt3 vdd__label6xt0 vdd__label6xt1 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58
+ as=2.32 ps=16.58 w=8 l=0.5
X5 vdd__label6xt2 d1__label0xt4 d2__label4xt1 vdd__label6xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X6 vdd__label6xt4 vdd__label6xt5 vdd__label6xt6 vdd__label6xt7 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=0 ps=0 w=8 l=0.5
X7 out__label7xt0 d2__label4xt2 vdd__label6xt8 vdd__label6xt9 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X8 ibias__label8xt0 ibias__label8xt1 vss__label3xt7 vss__label3xt8 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X9 vss__label3xt9 ibias__label8xt2 tail__label2xt3 vss__label3xt10 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X10 out__label7xt1 ibias__label8xt3 vss__label3xt11 vss__label3xt12 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X11 d2__label4xt3 nz__label9xt0 vss__label3xt13 sky130_fd_pr__res_high_po_2p85 l=6.75
X12 nz__label9xt1 out__label7xt2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Rw0 d1__label0xt0 d1__label0xt1 12.5
Rw1 d1__label0xt1 d1__label0xt2 8.1
Rw2 d1__label0xt2 d1__label0xt3 0.6
Rw3 d1__label0xt3 d1__label0xt4 3.2
Rw4 d2__label4xt0 d2__label4xt1 14.7
Rw5 d2__label4xt1 d2__label4xt2 5.3
Rw6 d2__label4xt2 d2__label4xt3 7.9
Rw7 tail__label2xt0 tail__label2xt1 4.8
Rw8 tail__label2xt1 tail__label2xt2 4.8
Rw9 tail__label2xt2 tail__label2xt3 21.4
Rw10 nz__label9xt0 nz__label9xt1 2.2
Rw11 inm inm__label1xt0 160.1
Rw12 inm__label1xt0 inm__label1xt1 18.6
Rw13 inp inp__label5xt0 158.3
Rw14 out out__label7xt0 3.1
Rw15 out__label7xt0 out__label7xt1 9.4
Rw16 out__label7xt1 out__label7xt2 2.7
Rw17 ibias ibias__label8xt0 11.0
Rw18 ibias__label8xt0 ibias__label8xt1 0.9
Rw19 ibias__label8xt1 ibias__label8xt2 6.6
Rw20 ibias__label8xt2 ibias__label8xt3 6.6
Rw21 vdd vdd__label6xt0 1.5
Rw22 vdd__label6xt0 vdd__label6xt1 0.4
Rw23 vdd__label6xt1 vdd__label6xt2 2.1
Rw24 vdd__label6xt2 vdd__label6xt3 0.4
Rw25 vdd__label6xt3 vdd__label6xt4 1.9
Rw26 vdd__label6xt4 vdd__label6xt5 0.7
Rw27 vdd__label6xt5 vdd__label6xt6 0.7
Rw28 vdd__label6xt6 vdd__label6xt7 0.4
Rw29 vdd__label6xt7 vdd__label6xt8 2.4
Rw30 vdd__label6xt8 vdd__label6xt9 0.4
Rw31 vss vss__label3xt0 2.0
Rw32 vss__label3xt0 vss__label3xt1 0.5
Rw33 vss__label3xt1 vss__label3xt2 0.5
Rw34 vss__label3xt2 vss__label3xt3 1.8
Rw35 vss__label3xt3 vss__label3xt4 0.6
Rw36 vss__label3xt4 vss__label3xt5 0.6
Rw37 vss__label3xt5 vss__label3xt6 0.6
Rw38 vss__label3xt6 vss__label3xt7 2.9
Rw39 vss__label3xt7 vss__label3xt8 0.5
Rw40 vss__label3xt8 vss__label3xt9 1.1
Rw41 vss__label3xt9 vss__label3xt10 0.5
Rw42 vss__label3xt10 vss__label3xt11 1.1
Rw43 vss__label3xt11 vss__label3xt12 0.5
Rw44 vss__label3xt12 vss__label3xt13 3.3
Cw0 d1__label0xt0 tail__label2xt0 2.20685e-15
Cw1 d2__label4xt0 inp__label5xt0 8.39645e-16
Cw2 d2__label4xt2 out__label7xt0 1.1e-15
Cw3 nz__label9xt0 vss__label3xt13 3.6e-16
.ends lna_opamp
