* Shifter that sets on every VIN rise but resets only when VIN has been high for more than about 0.5 ns.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
* DELAY LINES
Tdelay VIN VSSL DELAYED VSSL Z0=50 TD=0.7n
Rdelay DELAYED VSSL 50
Tend VIN VSSL END VSSL Z0=50 TD=0.8n
Rend END VSSL 50
Tarmed VIN VSSL ARMED VSSL Z0=50 TD=1.25n
Rarmed ARMED VSSL 50

* SET AND RESET
* RESET is the 0.1 ns after DELAYED falls, gated by VIN having been high 0.55 ns before its fall.
Bset SET 0 V = high(V(DELAYED,VSSL) / V(VDDL,VSSL))
Breset RESET 0 V = (1 - V(SET)) * high(V(END,VSSL) / V(VDDL,VSSL)) * high(V(ARMED,VSSL) / V(VDDL,VSSL))

* LATCH
* VY settles through 20 ps, so that the 50 ps set of the shortest pulse still flips it.
By Y_DRIVE VSSH V = V(VDDH,VSSH) * high(V(VY,VSSH) / V(VDDH,VSSH) + 2 * V(SET) - 2 * V(RESET))
Ry Y_DRIVE VY 20
Cy VY VSSH 1p
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
Bout VOUT VSSH V = V(VDDH,VSSH) * high(V(VY,VSSH) / V(VDDH,VSSH))
.func high(x) = 0.5 * (1 + tanh(200 * (x - 0.5)))
.ends
