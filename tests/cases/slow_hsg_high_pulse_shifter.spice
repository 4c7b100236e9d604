* Shifter with VOUT 1.3 ns behind VIN while HSG is high and 0.8 ns behind it while HSG is low.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
Tfast VIN VSSL FAST VSSL Z0=50 TD=0.8n
Rfast FAST VSSL 50
Tslow VIN VSSL SLOW VSSL Z0=50 TD=1.3n
Rslow SLOW VSSL 50
Bslow SLOWED 0 V = high(V(HSG,VSSH), V(VDDH,VSSH))
By VY VSSH V = V(VDDH,VSSH) * (V(SLOWED) * high(V(SLOW,VSSL), V(VDDL,VSSL)) + (1 - V(SLOWED)) * high(V(FAST,VSSL), V(VDDL,VSSL)))
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
Bout VOUT VSSH V = V(VY,VSSH)
.func high(x, supply) = 0.5 * (1 + tanh(200 * (x - supply / 2)))
.ends
