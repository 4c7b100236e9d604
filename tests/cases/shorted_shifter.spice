* Shifter with two sources fighting on VOUT, so no operating point exists and no transient data is written.
.subckt mux_level_shifter VIN VDDL VSSL VDDH VSSH HSG VOUT
Vlow VOUT VSSH 0
Vhigh VOUT VSSH 1
Rx VX VSSH 1meg
Ry VY VSSH 1meg
Rselect SEL VSSH 1meg
.ends
