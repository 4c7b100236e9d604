* Shifter with VIN shorted to VSSL, so that the operating point fails and no transient runs.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
Vshort VIN VSSL 0
Rx VX VSSH 1meg
Ry VY VSSH 1meg
Rout VOUT VSSH 1k
.ends
