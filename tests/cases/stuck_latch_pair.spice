* Latch that never flips: VX stays at VDDH and VY at VSSH.
.subckt latch_pair VX VY VDDH VSSH
Rx VX VDDH 1k
Ry VY VSSH 1k
.ends
