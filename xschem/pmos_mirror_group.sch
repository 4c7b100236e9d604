v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos_mirror_group} 60 -300 0 0 0.5 0.5 {}
T {Matched PMOS mirror: MA is the diode, MB MC ME copy its current.
MC takes its source from S2 (a switch node in the block), its body stays on VDDH.
Each device's W, L and nf follow DEVICES in easel/cells/pmos_mirror_group.py.
The layout's shorted dummies are not drawn here: LVS drops them.} 60 -260 0 0 0.25 0.25 {}
N 220 -100 260 -100 {lab=VDDH}
N 260 -100 420 -100 {lab=VDDH}
N 420 -100 460 -100 {lab=VDDH}
N 460 -100 660 -100 {lab=VDDH}
N 660 -100 820 -100 {lab=VDDH}
N 820 -100 860 -100 {lab=VDDH}
N 860 -100 940 -100 {lab=VDDH}
N 220 -100 220 -30 {lab=VDDH}
N 220 0 260 0 {lab=VDDH}
N 260 0 260 -100 {lab=VDDH}
N 420 -100 420 -30 {lab=VDDH}
N 420 0 460 0 {lab=VDDH}
N 460 0 460 -100 {lab=VDDH}
N 620 -30 620 -60 {lab=S2}
N 560 -60 620 -60 {lab=S2}
N 620 0 660 0 {lab=VDDH}
N 660 0 660 -100 {lab=VDDH}
N 820 -100 820 -30 {lab=VDDH}
N 820 0 860 0 {lab=VDDH}
N 860 0 860 -100 {lab=VDDH}
N 180 0 140 0 {lab=IN}
N 140 0 140 80 {lab=IN}
N 140 80 220 80 {lab=IN}
N 220 30 220 80 {lab=IN}
N 220 80 220 140 {lab=IN}
N 100 140 220 140 {lab=IN}
N 380 0 350 0 {lab=IN}
N 580 0 550 0 {lab=IN}
N 780 0 750 0 {lab=IN}
N 420 30 420 140 {lab=OUT1}
N 420 140 480 140 {lab=OUT1}
N 620 30 620 140 {lab=OUT2}
N 620 140 680 140 {lab=OUT2}
N 820 30 820 140 {lab=OUT3}
N 820 140 880 140 {lab=OUT3}
C {ipin.sym} 100 140 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {iopin.sym} 480 140 0 0 {name=p2 lab=OUT1 sim_pinnumber=2}
C {iopin.sym} 680 140 0 0 {name=p3 lab=OUT2 sim_pinnumber=3}
C {iopin.sym} 880 140 0 0 {name=p4 lab=OUT3 sim_pinnumber=4}
C {iopin.sym} 560 -60 0 1 {name=p5 lab=S2 sim_pinnumber=5}
C {iopin.sym} 940 -100 0 0 {name=p6 lab=VDDH sim_pinnumber=6}
C {lab_pin.sym} 350 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 550 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 750 0 0 0 {name=l3 sig_type=std_logic lab=IN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MA
L=0.5
W=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MB
L=0.5
W=8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MC
L=0.5
W=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=ME
L=0.5
W=8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
