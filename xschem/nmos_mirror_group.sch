v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos_mirror_group} 60 -460 0 0 0.5 0.5 {}
T {Matched NMOS mirror: MA is the diode, MB and MC copy its current.
MC takes its source from S2 (a switch node in the block), its body stays on VSSH.
MF copies half the diode current (twice the length) onto OUT3, the other group's diode in the block.
MG clamps the diode to VSSH while CLAMP is high, the latch node that stands where this group's pulse would put it.
Each device's W, L and nf follow DEVICES in easel/cells/nmos_mirror_group.py.
VDDH ties the deep n-well tub and has no device on it.
The layout's shorted dummies are not drawn here: LVS drops them.} 60 -420 0 0 0.25 0.25 {}
N 220 30 220 100 {lab=VSSH}
N 220 0 260 0 {lab=VSSH}
N 260 0 260 100 {lab=VSSH}
N 220 -30 220 -80 {lab=IN}
N 220 -80 220 -140 {lab=IN}
N 180 0 140 0 {lab=IN}
N 140 0 140 -80 {lab=IN}
N 140 -80 220 -80 {lab=IN}
N 100 -140 220 -140 {lab=IN}
N 420 30 420 100 {lab=VSSH}
N 420 0 460 0 {lab=VSSH}
N 460 0 460 100 {lab=VSSH}
N 420 -30 420 -140 {lab=OUT1}
N 350 0 380 0 {lab=IN}
N 420 -140 480 -140 {lab=OUT1}
N 620 30 620 60 {lab=S2}
N 560 60 620 60 {lab=S2}
N 620 0 660 0 {lab=VSSH}
N 660 0 660 100 {lab=VSSH}
N 620 -30 620 -140 {lab=OUT2}
N 550 0 580 0 {lab=IN}
N 620 -140 680 -140 {lab=OUT2}
N 220 100 260 100 {lab=VSSH}
N 260 100 420 100 {lab=VSSH}
N 420 100 460 100 {lab=VSSH}
N 460 100 660 100 {lab=VSSH}
N 660 100 780 100 {lab=VSSH}
N 700 -220 780 -220 {lab=VDDH}
C {ipin.sym} 100 -140 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {iopin.sym} 480 -140 0 0 {name=p2 lab=OUT1 sim_pinnumber=2}
C {iopin.sym} 680 -140 0 0 {name=p3 lab=OUT2 sim_pinnumber=3}
C {iopin.sym} 560 60 0 1 {name=p4 lab=S2 sim_pinnumber=6}
C {iopin.sym} 780 100 0 0 {name=p5 lab=VSSH sim_pinnumber=7}
C {iopin.sym} 780 -220 0 0 {name=p6 lab=VDDH sim_pinnumber=8}
C {lab_pin.sym} 350 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 550 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 700 -220 0 0 {name=l3 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MA
L=0.5
W=1.68
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MB
L=0.5
W=6.72
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MC
L=0.5
W=6.72
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 920 30 920 100 {lab=VSSH}
N 920 0 960 0 {lab=VSSH}
N 960 0 960 100 {lab=VSSH}
N 780 100 960 100 {lab=VSSH}
N 920 -30 920 -140 {lab=OUT3}
N 850 0 880 0 {lab=IN}
N 920 -140 980 -140 {lab=OUT3}
C {iopin.sym} 980 -140 0 0 {name=p7 lab=OUT3 sim_pinnumber=4}
C {lab_pin.sym} 850 0 0 0 {name=l4 sig_type=std_logic lab=IN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MF
L=1
W=1.68
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1120 30 1120 100 {lab=VSSH}
N 1120 0 1160 0 {lab=VSSH}
N 1160 0 1160 100 {lab=VSSH}
N 960 100 1160 100 {lab=VSSH}
N 1120 -30 1120 -140 {lab=IN}
N 1120 -140 1180 -140 {lab=IN}
N 1040 0 1080 0 {lab=CLAMP}
C {ipin.sym} 1040 0 0 0 {name=p8 lab=CLAMP sim_pinnumber=5}
C {lab_pin.sym} 1180 -140 0 1 {name=l5 sig_type=std_logic lab=IN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=MG
L=0.5
W=0.84
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
