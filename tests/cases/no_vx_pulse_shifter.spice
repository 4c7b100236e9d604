* Shifter with no VX node, so that the deck's .ic on the latch has nothing to hold.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
Tdelay VIN VSSL DELAYED VSSL Z0=50 TD=1n
Rdelay DELAYED VSSL 50
By VY VSSH V = V(VDDH,VSSH) * high(V(DELAYED,VSSL), V(VDDL,VSSL))
Bout VOUT VSSH V = V(VY,VSSH)
.func high(x, supply) = 0.5 * (1 + tanh(200 * (x - supply / 2)))
.ends
