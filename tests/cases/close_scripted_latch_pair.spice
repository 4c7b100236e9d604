* Scripted latch as scripted_latch_pair, set again at 65.65 ns, reset at 90.4 ns and set 1.2 ns after the close GS.
.subckt latch_pair VX VY VDDH VSSH
Vy VY VSSH pwl(0 0 5.64n 0 5.66n {vfloat} 45.44n {vfloat} 45.46n 0 65.64n 0 65.66n {vfloat} 90.39n {vfloat} 90.41n 0 91.69n 0 91.71n {vfloat})
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
.ends
