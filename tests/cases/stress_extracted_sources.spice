* Stand-in extracted stress_pair: its wire resistors, and a pulse on every net that no port reaches.
.subckt stress_pulse OUT level=0 at=1n
Vout OUT 0 pwl(0 0 {at-0.1n} 0 {at} {level} {at+0.1n} 0 10n 0)
.ends

.subckt stress_pair DL GL DR GR VDD VSS
Rw0 DL DL__label1xt1 4.1752
Rw1 GL GL__label2xt1 13.8157
Rw2 DR DR__label3xt2 8.11137
Rw3 GR gr__a_n589_n5965t8 2.5061
Rw4 VDD VDD__label5xt1 1.2034
Rw5 VDD VDD__label5xt2 1.3127
Rw6 VSS VSS__label6xt3 0.9182
Rw7 VSS VSS__label6xt4 0.7315
Vsource xleft_S__a_n120_40t2 VSS 0
xp P__a_300_40t1 stress_pulse level={p} at={p_at}
xgp GP__a_120_40t2 stress_pulse level={gp} at={gp_at}
xd xlogic_D__a_10_n40t1 stress_pulse level={td} at={td_at}
xg xlogic_G__a_10_n40t2 stress_pulse level={tg} at={tg_at}
xb xlogic_B__a_10_n40t3 stress_pulse level={tb} at={tb_at}
.ends
