* Scripted latch: VY rises 0.6 ns after 5.05 ns and falls 0.4 ns after 45.05 ns, VX is its complement.
.subckt latch_pair VX VY VDDH VSSH
Vy VY VSSH pwl(0 0 5.64n 0 5.66n {vfloat} 45.44n {vfloat} 45.46n 0)
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
.ends
