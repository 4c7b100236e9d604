* Empty mux pair: only 1 GOhm from each output to VSSH, so that no node floats.
.subckt mux_pair VX VY SEL SELB VA VB P5 N5 P10 N10 VDDH VSSH
Ra VA VSSH 1g
Rb VB VSSH 1g
Rp5 P5 VSSH 1g
Rn5 N5 VSSH 1g
Rp10 P10 VSSH 1g
Rn10 N10 VSSH 1g
.ends
