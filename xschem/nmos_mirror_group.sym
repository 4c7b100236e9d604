v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -120 -70 0 0 0.3 0.3 {}
T {@name} -120 65 0 0 0.2 0.2 {}
P 4 5 -130 -40 130 -40 130 60 -130 60 -130 -40 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=IN dir=in sim_pinnumber=1}
L 4 -130 -20 -150 -20 {}
T {IN} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDDH dir=inout sim_pinnumber=8}
L 7 -130 0 -150 0 {}
T {VDDH} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSSH dir=inout sim_pinnumber=7}
L 7 -130 20 -150 20 {}
T {VSSH} -125 16 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=OUT1 dir=inout sim_pinnumber=2}
L 7 130 -20 150 -20 {}
T {OUT1} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=OUT2 dir=inout sim_pinnumber=3}
L 7 130 0 150 0 {}
T {OUT2} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=S2 dir=inout sim_pinnumber=6}
L 7 130 20 150 20 {}
T {S2} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=OUT3 dir=inout sim_pinnumber=4}
L 7 130 40 150 40 {}
T {OUT3} 125 36 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=CLAMP dir=in sim_pinnumber=5}
L 4 -130 40 -150 40 {}
T {CLAMP} -125 36 0 0 0.2 0.2 {}
