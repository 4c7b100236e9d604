* Scripted latch that follows the first three gate pulses but stays in S0 after the close GR and GS at 90 ns.
.subckt latch_pair VX VY VDDH VSSH
Vy VY VSSH pwl(0 0 5.64n 0 5.66n {vfloat} 45.44n {vfloat} 45.46n 0 65.64n 0 65.66n {vfloat} 90.39n {vfloat} 90.41n 0)
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
.ends
