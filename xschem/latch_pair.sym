v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -120 -70 0 0 0.3 0.3 {}
T {@name} -120 45 0 0 0.2 0.2 {}
P 4 5 -130 -40 130 -40 130 40 -130 40 -130 -40 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VX dir=inout sim_pinnumber=1}
L 7 -130 -20 -150 -20 {}
T {VX} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDDH dir=inout sim_pinnumber=3}
L 7 -130 0 -150 0 {}
T {VDDH} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSSH dir=inout sim_pinnumber=4}
L 7 -130 20 -150 20 {}
T {VSSH} -125 16 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VY dir=inout sim_pinnumber=2}
L 7 130 -20 150 -20 {}
T {VY} 125 -24 0 1 0.2 0.2 {}
