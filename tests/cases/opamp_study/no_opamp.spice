* opamp_pair alone, with no lna_opamp in the file
.subckt opamp_pair da db ga gb s b
X0 da__label0xt0 ga__label2xt0 s__label4xt0 b__label5xt0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35
X1 db__label1xt0 gb__label3xt0 s__label4xt1 b__label5xt1 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35
Rw0 da da__label0xt0 11.4
Rw1 db db__label1xt0 11.4
Rw2 ga ga__label2xt0 80.2
Rw3 gb gb__label3xt0 80.2
Rw4 s s__label4xt0 16.0
Rw5 s s__label4xt1 16.0
Rw6 b b__label5xt0 2.0
Rw7 b b__label5xt1 2.0
.ends opamp_pair
