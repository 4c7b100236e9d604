* The cells of bench stress
* stress_pair, extracted by Magic
.subckt stress_pair DL GL DR GR VDD VSS
X0 xleft_S__a_n120_40t2 GL__label2xt1 DL__label1xt1 VSS__label6xt3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.5
X1 DR__label3xt2 gr__a_n589_n5965t8 VSS VSS__label6xt4 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.5
X2 VDD__label5xt1 GP__a_120_40t2 P__a_300_40t1 VDD__label5xt2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=4 l=0.5
X3 xlogic_D__a_10_n40t1 xlogic_G__a_10_n40t2 VSS xlogic_B__a_10_n40t3 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 GL__label2xt1 VSS 2.84745e-16
Cw1 DL__label1xt1 DR__label3xt2 4.62838e-17
C0 VDD VSS 1.2e-15
Rw0 DL DL__label1xt1 4.1752
Rw1 GL GL__label2xt1 13.8157
Rw2 DR DR__label3xt2 8.11137
Rw3 GR gr__a_n589_n5965t8 2.5061
Rw4 VDD VDD__label5xt1 1.2034
Rw5 VDD VDD__label5xt2 1.3127
Rw6 VSS VSS__label6xt3 0.9182
Rw7 VSS VSS__label6xt4 0.7315
.ends stress_pair
