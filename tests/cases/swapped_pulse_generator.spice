* Pulse generator with its edges swapped: GS pulses after VIN falls and GR after VIN rises.
.subckt pulse_generator VIN GS GR VDDL VSSL
Tstart VIN VSSL START VSSL Z0=50 TD=0.15n
Rstart START VSSL 50
Tend VIN VSSL END VSSL Z0=50 TD=0.75n
Rend END VSSL 50
Bset GS VSSL V = V(VDDL,VSSL) * (1 - high(V(START,VSSL), V(VDDL,VSSL))) * high(V(END,VSSL), V(VDDL,VSSL))
Breset GR VSSL V = V(VDDL,VSSL) * high(V(START,VSSL), V(VDDL,VSSL)) * (1 - high(V(END,VSSL), V(VDDL,VSSL)))
.func high(x, supply) = 0.5 * (1 + tanh(200 * (x - supply / 2)))
.ends
