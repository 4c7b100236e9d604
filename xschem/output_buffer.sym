v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -120 -80 0 0 0.3 0.3 {}
T {@name} -120 55 0 0 0.2 0.2 {}
P 4 5 -130 -50 130 -50 130 50 -130 50 -130 -50 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VX dir=in sim_pinnumber=1}
L 4 -130 -30 -150 -30 {}
T {VX} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=VY dir=in sim_pinnumber=2}
L 4 -130 -10 -150 -10 {}
T {VY} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDDH dir=inout sim_pinnumber=4}
L 7 -130 10 -150 10 {}
T {VDDH} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSSH dir=inout sim_pinnumber=5}
L 7 -130 30 -150 30 {}
T {VSSH} -125 26 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VOUT dir=out sim_pinnumber=3}
L 4 130 -30 150 -30 {}
T {VOUT} 125 -34 0 1 0.2 0.2 {}
