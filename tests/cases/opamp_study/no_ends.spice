* lna_opamp cut short before its .ends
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
