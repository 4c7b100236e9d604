* Shifter that swallows VIN pulses shorter than about 0.45 ns and follows longer ones 1 ns late.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
* DELAY LINES
Tfilter VIN VSSL FILTERED VSSL Z0=50 TD=0.45n
Rfilter FILTERED VSSL 50
Tdelay VIN VSSL DELAYED VSSL Z0=50 TD=1n
Rdelay DELAYED VSSL 50

* STARTING LEVEL
* The 1 ms time constant holds VIN's operating-point level at START through the run.
Rstart VIN START 1meg
Cstart START VSSL 1n

* PASS FLAG
* PASSED sets once VIN and its 0.45 ns copy both differ from START, and never clears.
Bpassed PASSED_DRIVE 0 V = high(V(PASSED) + differs(V(VIN,VSSL), V(START,VSSL), V(VDDL,VSSL))
+ * differs(V(FILTERED,VSSL), V(START,VSSL), V(VDDL,VSSL)))
Rpassed PASSED_DRIVE PASSED 20
Cpassed PASSED 0 1p

* OUTPUT
Bout VOUT VSSH V = V(VDDH,VSSH) * (V(PASSED) * high(V(DELAYED,VSSL) / V(VDDL,VSSL))
+ + (1 - V(PASSED)) * high(V(START,VSSL) / V(VDDL,VSSL)))
By VY VSSH V = V(VOUT,VSSH)
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
.func high(x) = 0.5 * (1 + tanh(200 * (x - 0.5)))
.func differs(x, start, supply) = high(abs(x - start) / supply)
.ends
