v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -120 -70 0 0 0.3 0.3 {}
T {@name} -120 45 0 0 0.2 0.2 {}
P 4 5 -130 -40 130 -40 130 40 -130 40 -130 -40 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=GS dir=in sim_pinnumber=1}
L 4 -130 -20 -150 -20 {}
T {GS} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=GR dir=in sim_pinnumber=2}
L 4 -130 0 -150 0 {}
T {GR} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSSL dir=inout sim_pinnumber=5}
L 7 -130 20 -150 20 {}
T {VSSL} -125 16 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=DS dir=inout sim_pinnumber=3}
L 7 130 -20 150 -20 {}
T {DS} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=DR dir=inout sim_pinnumber=4}
L 7 130 0 150 0 {}
T {DR} 125 -4 0 1 0.2 0.2 {}
