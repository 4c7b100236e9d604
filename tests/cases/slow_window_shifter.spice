* Ideal shifter whose window edges (after 50 ns) are slower: 1.3 ns rise and 0.9 ns fall, against 0.8 ns and 0.5 ns before.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
Tslow_fall VIN VSSL SLOW_FALL VSSL Z0=50 TD=0.9n
Rslow_fall SLOW_FALL VSSL 50
Tslow_rise VIN VSSL SLOW_RISE VSSL Z0=50 TD=1.3n
Rslow_rise SLOW_RISE VSSL 50
Tfast_fall VIN VSSL FAST_FALL VSSL Z0=50 TD=0.5n
Rfast_fall FAST_FALL VSSL 50
Tfast_rise VIN VSSL FAST_RISE VSSL Z0=50 TD=0.8n
Rfast_rise FAST_RISE VSSL 50
Thold HSG VSSH HELD VSSH Z0=50 TD=25n
Rhold HELD VSSH 50
Bselect SEL VSSH V = V(VDDH,VSSH) * either(V(HSG,VSSH), V(HELD,VSSH), V(VDDH,VSSH))
Bslow SLOW VSSL V = both(V(SLOW_FALL,VSSL), V(SLOW_RISE,VSSL), V(VDDL,VSSL))
Bfast FAST VSSL V = both(V(FAST_FALL,VSSL), V(FAST_RISE,VSSL), V(VDDL,VSSL))
By VY VSSH V = V(VDDH,VSSH) * (time < 50n ? V(FAST,VSSL) : V(SLOW,VSSL))
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
Bout VOUT VSSH V = V(VY,VSSH)
.func high(x, supply) = 0.5 * (1 + tanh(200 * (x - supply / 2)))
.func both(x, y, supply) = high(x, supply) * high(y, supply)
.func either(x, y, supply) = 1 - (1 - high(x, supply)) * (1 - high(y, supply))
.ends
