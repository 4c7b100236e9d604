v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guard_ring_nfet} 60 -220 0 0 0.5 0.5 {}
T {nfet_g5v0d10v5 in its p+ guard ring (the ring is the body B).
W is the total width: 4 fingers of 1 um.} 60 -180 0 0 0.25 0.25 {}
N 220 -80 220 -30 {lab=D}
N 220 -80 320 -80 {lab=D}
N 100 0 180 0 {lab=G}
N 220 30 220 80 {lab=S}
N 220 80 320 80 {lab=S}
N 220 0 320 0 {lab=B}
C {iopin.sym} 320 -80 0 0 {name=p1 lab=D sim_pinnumber=1}
C {ipin.sym} 100 0 0 0 {name=p2 lab=G sim_pinnumber=2}
C {iopin.sym} 320 80 0 0 {name=p3 lab=S sim_pinnumber=3}
C {iopin.sym} 320 0 0 0 {name=p4 lab=B sim_pinnumber=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
