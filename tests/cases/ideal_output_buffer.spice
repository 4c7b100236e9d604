* Ideal output buffer: VOUT is VDDH while VY is above the middle of the floating supply, else VSSH.
.subckt output_buffer VX VY VOUT VDDH VSSH
Bout VOUT VSSH V = V(VDDH,VSSH) * 0.5 * (1 + tanh(200 * (V(VY,VSSH) - V(VDDH,VSSH) / 2)))
.ends
