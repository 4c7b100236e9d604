* Pulse generator that passes VIN through, 0.15 ns late, so the set pulse lasts the whole high phase.
.subckt pulse_generator VIN GS GR VDDL VSSL
Tlevel VIN VSSL LEVEL VSSL Z0=50 TD=0.15n
Rlevel LEVEL VSSL 50
Bset GS VSSL V = V(VDDL,VSSL) * high(V(LEVEL,VSSL), V(VDDL,VSSL))
Breset GR VSSL V = V(VDDL,VSSL) * (1 - high(V(LEVEL,VSSL), V(VDDL,VSSL)))
.func high(x, supply) = 0.5 * (1 + tanh(200 * (x - supply / 2)))
.ends
