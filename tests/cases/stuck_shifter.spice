* Shifter that never switches: the latch and VOUT stay at VSSH while SEL behaves.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
Thold HSG VSSH HELD VSSH Z0=50 TD=25n
Rhold HELD VSSH 50
Bselect SEL VSSH V = V(VDDH,VSSH) * either(V(HSG,VSSH), V(HELD,VSSH), V(VDDH,VSSH))
Rx VX VSSH 1meg
Ry VY VSSH 1meg
Rout VOUT VSSH 1k
.func high(x, supply) = 0.5 * (1 + tanh(200 * (x - supply / 2)))
.func either(x, y, supply) = 1 - (1 - high(x, supply)) * (1 - high(y, supply))
.ends
