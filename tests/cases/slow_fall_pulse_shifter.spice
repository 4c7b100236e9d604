* Shifter with VOUT rising 0.8 ns and falling 1.3 ns after VIN, so that high pulses settle slower.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
Tearly VIN VSSL EARLY VSSL Z0=50 TD=0.8n
Rearly EARLY VSSL 50
Tlate VIN VSSL LATE VSSL Z0=50 TD=1.3n
Rlate LATE VSSL 50
By VY VSSH V = V(VDDH,VSSH) * either(V(EARLY,VSSL), V(LATE,VSSL), V(VDDL,VSSL))
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
Bout VOUT VSSH V = V(VY,VSSH)
.func high(x, supply) = 0.5 * (1 + tanh(200 * (x - supply / 2)))
.func either(x, y, supply) = 1 - (1 - high(x, supply)) * (1 - high(y, supply))
.ends
