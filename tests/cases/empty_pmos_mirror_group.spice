* Empty PMOS mirror group: only 1 GOhm from each pin to VDDH, so that no node floats.
.subckt pmos_mirror_group IN OUT1 OUT2 OUT3 S2 VDDH
Rin IN VDDH 1g
Rout1 OUT1 VDDH 1g
Rout2 OUT2 VDDH 1g
Rout3 OUT3 VDDH 1g
Rsource S2 VDDH 1g
.ends
