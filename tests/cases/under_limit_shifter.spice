* Ideal shifter with VOUT 2.48 ns behind VIN on both edges.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
Tdelay VIN VSSL DELAYED VSSL Z0=50 TD=2.48n
Rdelay DELAYED VSSL 50
Thold HSG VSSH HELD VSSH Z0=50 TD=25n
Rhold HELD VSSH 50
Bselect SEL VSSH V = V(VDDH,VSSH) * either(V(HSG,VSSH), V(HELD,VSSH), V(VDDH,VSSH))
By VY VSSH V = V(VDDH,VSSH) * high(V(DELAYED,VSSL), V(VDDL,VSSL))
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
Bout VOUT VSSH V = V(VY,VSSH)
.func high(x, supply) = 0.5 * (1 + tanh(200 * (x - supply / 2)))
.func either(x, y, supply) = 1 - (1 - high(x, supply)) * (1 - high(y, supply))
.ends
