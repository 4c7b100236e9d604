* Ideal pulse generator: GS rises 0.15 ns after VIN rises and stays up 0.6 ns,
* GR rises 0.25 ns after VIN falls and stays up 0.8 ns. Matched lines delay VIN.
.subckt pulse_generator VIN GS GR VDDL VSSL
Tset_start VIN VSSL SET_START VSSL Z0=50 TD=0.15n
Rset_start SET_START VSSL 50
Tset_end VIN VSSL SET_END VSSL Z0=50 TD=0.75n
Rset_end SET_END VSSL 50
Treset_start VIN VSSL RESET_START VSSL Z0=50 TD=0.25n
Rreset_start RESET_START VSSL 50
Treset_end VIN VSSL RESET_END VSSL Z0=50 TD=1.05n
Rreset_end RESET_END VSSL 50
Bset GS VSSL V = V(VDDL,VSSL) * high(V(SET_START,VSSL), V(VDDL,VSSL)) * (1 - high(V(SET_END,VSSL), V(VDDL,VSSL)))
Breset GR VSSL V = V(VDDL,VSSL) * (1 - high(V(RESET_START,VSSL), V(VDDL,VSSL))) * high(V(RESET_END,VSSL), V(VDDL,VSSL))
.func high(x, supply) = 0.5 * (1 + tanh(200 * (x - supply / 2)))
.ends
