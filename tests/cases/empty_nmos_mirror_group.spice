* Empty NMOS mirror group: only 1 GOhm from each pin to VSSH, so that no node floats.
.subckt nmos_mirror_group IN OUT1 OUT2 OUT3 CLAMP S2 VSSH VDDH
Rin IN VSSH 1g
Rout1 OUT1 VSSH 1g
Rout2 OUT2 VSSH 1g
Rout3 OUT3 VSSH 1g
Rclamp CLAMP VSSH 1g
Rsource S2 VSSH 1g
.ends
