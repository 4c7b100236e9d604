* Shifter that follows VIN 1 ns late until 6 ns and then keeps its level, so that it drops every edge after a runt.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
Tdelay VIN VSSL DELAYED VSSL Z0=50 TD=1n
Rdelay DELAYED VSSL 50

* SAMPLE AND HOLD
* The switch opens at 6 ns and the 1 pF capacitor keeps the last delayed level.
Vclock CLOCK 0 pwl(0 1 6n 1 6.01n 0)
Shold DELAYED HELD CLOCK 0 hold
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
Cheld HELD VSSL 1p

By VY VSSH V = V(VDDH,VSSH) * high(V(HELD,VSSL), V(VDDL,VSSL))
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
Bout VOUT VSSH V = V(VY,VSSH)
.func high(x, supply) = 0.5 * (1 + tanh(200 * (x - supply / 2)))
.ends
