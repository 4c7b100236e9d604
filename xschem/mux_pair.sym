v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -120 -100 0 0 0.3 0.3 {}
T {@name} -120 75 0 0 0.2 0.2 {}
P 4 5 -130 -70 130 -70 130 70 -130 70 -130 -70 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=VX dir=inout sim_pinnumber=1}
L 7 -130 -50 -150 -50 {}
T {VX} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VY dir=inout sim_pinnumber=2}
L 7 -130 -30 -150 -30 {}
T {VY} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=SEL dir=in sim_pinnumber=3}
L 4 -130 -10 -150 -10 {}
T {SEL} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=SELB dir=in sim_pinnumber=4}
L 4 -130 10 -150 10 {}
T {SELB} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VDDH dir=inout sim_pinnumber=11}
L 7 -130 30 -150 30 {}
T {VDDH} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=VSSH dir=inout sim_pinnumber=12}
L 7 -130 50 -150 50 {}
T {VSSH} -125 46 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VA dir=out sim_pinnumber=5}
L 4 130 -50 150 -50 {}
T {VA} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VB dir=out sim_pinnumber=6}
L 4 130 -30 150 -30 {}
T {VB} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=P5 dir=inout sim_pinnumber=7}
L 7 130 -10 150 -10 {}
T {P5} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=N5 dir=inout sim_pinnumber=8}
L 7 130 10 150 10 {}
T {N5} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=P10 dir=inout sim_pinnumber=9}
L 7 130 30 150 30 {}
T {P10} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=N10 dir=inout sim_pinnumber=10}
L 7 130 50 150 50 {}
T {N10} 125 46 0 1 0.2 0.2 {}
