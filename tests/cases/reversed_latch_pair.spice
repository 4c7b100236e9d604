* Latch that flips the wrong way: VY starts at VDDH, falls after the set pulse and rises after the reset pulse.
.subckt latch_pair VX VY VDDH VSSH
Vy VY VSSH pwl(0 {vfloat} 5.64n {vfloat} 5.66n 0 45.44n 0 45.46n {vfloat})
Bx VX VSSH V = V(VDDH,VSSH) - V(VY,VSSH)
.ends
