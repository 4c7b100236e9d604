* Slow latching shifter: VOUT rises 3.5 ns after VIN, too late to be back high before a slew 3 ns after a low pulse ends.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
* DELAY LINES
Trise VIN VSSL RISE VSSL Z0=50 TD=3.5n
Rrise RISE VSSL 50
Trise_end VIN VSSL RISE_END VSSL Z0=50 TD=3.8n
Rrise_end RISE_END VSSL 50
Tfall VIN VSSL FALL VSSL Z0=50 TD=0.4n
Rfall FALL VSSL 50
Tfall_end VIN VSSL FALL_END VSSL Z0=50 TD=0.7n
Rfall_end FALL_END VSSL 50
Tslew VSSH 0 LAGGED 0 Z0=50 TD=2n
Rslew LAGGED 0 50

* EDGE AND SLEW WINDOWS
Bset SET 0 V = leaves(V(RISE,VSSL) / V(VDDL,VSSL)) * (1 - leaves(V(RISE_END,VSSL) / V(VDDL,VSSL)))
Breset RESET 0 V = leaves(1 - V(FALL,VSSL) / V(VDDL,VSSL)) * (1 - leaves(1 - V(FALL_END,VSSL) / V(VDDL,VSSL)))
* RISING and FALLING are 1 for the 2 ns after a rising or falling slew of VSSH.
Brising RISING 0 V = max(V(VSSH) - V(LAGGED), 0) / 5
Bfalling FALLING 0 V = max(V(LAGGED) - V(VSSH), 0) / 5

* LATCH
* VY settles through 100 ps, longer than the deck's 50 ps step, so that one step cannot jump the latch.
By Y_DRIVE VSSH V = V(VDDH,VSSH) * high(V(VY,VSSH) / V(VDDH,VSSH) + 2 * V(SET) - 2 * V(RESET))
Ry Y_DRIVE VY 100
Cy VY VSSH 1p
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)

* OUTPUT
* Inside an edge window VOUT is the delayed input itself, so its crossing falls exactly on the delay.
Bout VOUT VSSH V = V(VDDH,VSSH) * (V(SET) * V(RISE,VSSL) / V(VDDL,VSSL) + V(RESET) * V(FALL,VSSL) / V(VDDL,VSSL)
+ + (1 - V(SET) - V(RESET)) * high(V(VY,VSSH) / V(VDDH,VSSH)))

* DIODES AND SELECT
Bds DS VDDH V = -1.7
Bdr DR VDDH V = -1.7
Bns NS VSSH V = 0.9
Bnr NR VSSH V = 0.9
Bsel SEL VSSH V = V(VDDH,VSSH) * high(V(HSG,VSSH))
.func high(x) = 0.5 * (1 + tanh(200 * (x - 0.5)))
.func leaves(x) = 0.5 * (1 + tanh(200 * (x - 0.05)))
.ends
