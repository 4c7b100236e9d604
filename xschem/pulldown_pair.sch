v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulldown_pair} 60 -260 0 0 0.5 0.5 {}
T {Interface pulldowns MS (set) and MR (reset), sources at VSSL.
W is the total width: 2 fingers of 2 um.} 60 -220 0 0 0.25 0.25 {}
N 220 -120 220 -30 {lab=DS}
N 100 0 180 0 {lab=GS}
N 220 30 220 120 {lab=VSSL}
N 220 0 260 0 {lab=VSSL}
N 260 0 260 120 {lab=VSSL}
N 580 -120 580 -30 {lab=DR}
N 700 0 620 0 {lab=GR}
N 580 30 580 120 {lab=VSSL}
N 580 0 540 0 {lab=VSSL}
N 540 0 540 120 {lab=VSSL}
N 220 120 580 120 {lab=VSSL}
N 400 120 400 160 {lab=VSSL}
C {ipin.sym} 100 0 0 0 {name=p1 lab=GS sim_pinnumber=1}
C {ipin.sym} 700 0 2 0 {name=p2 lab=GR sim_pinnumber=2}
C {iopin.sym} 220 -120 3 0 {name=p3 lab=DS sim_pinnumber=3}
C {iopin.sym} 580 -120 3 0 {name=p4 lab=DR sim_pinnumber=4}
C {iopin.sym} 400 160 1 0 {name=p5 lab=VSSL sim_pinnumber=5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MS
L=0.5
W=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 1 {name=MR
L=0.5
W=4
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
