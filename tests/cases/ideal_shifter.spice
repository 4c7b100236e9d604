* Ideal shifter: VOUT rises 0.7 ns and falls 0.4 ns after VIN, SEL holds for 25 ns after HSG falls.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
Tearly VIN VSSL EARLY VSSL Z0=50 TD=0.4n
Rearly EARLY VSSL 50
Tlate VIN VSSL LATE VSSL Z0=50 TD=0.7n
Rlate LATE VSSL 50
Thold HSG VSSH HELD VSSH Z0=50 TD=25n
Rhold HELD VSSH 50
Bselect SEL VSSH V = V(VDDH,VSSH) * either(V(HSG,VSSH), V(HELD,VSSH), V(VDDH,VSSH))
By VY VSSH V = V(VDDH,VSSH) * both(V(EARLY,VSSL), V(LATE,VSSL), V(VDDL,VSSL))
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
Bout VOUT VSSH V = V(VY,VSSH)
.func high(x, supply) = 0.5 * (1 + tanh(200 * (x - supply / 2)))
.func both(x, y, supply) = high(x, supply) * high(y, supply)
.func either(x, y, supply) = 1 - (1 - high(x, supply)) * (1 - high(y, supply))
.ends
