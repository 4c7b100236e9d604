v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch_pair} 60 -380 0 0 0.5 0.5 {}
T {Cross-coupled latch in the floating domain (VDDH over VSSH).
Two inverters, each one's input the other's output:
MP1/MN1 drive VX from VY, MP2/MN2 drive VY from VX.
Every device has 4 fingers. The NMOS are W=1.68, L=2, so that an unboosted mirror copy pulls either node
through the latch. The PMOS are W=2.52, L=0.5, so that the latch finishes a flip that the pulse has started.} 60 -340 0 0 0.25 0.25 {}
N 220 -200 260 -200 {lab=VDDH}
N 260 -200 620 -200 {lab=VDDH}
N 620 -200 660 -200 {lab=VDDH}
N 660 -200 760 -200 {lab=VDDH}
N 220 -200 220 -130 {lab=VDDH}
N 220 -100 260 -100 {lab=VDDH}
N 260 -100 260 -200 {lab=VDDH}
N 620 -200 620 -130 {lab=VDDH}
N 620 -100 660 -100 {lab=VDDH}
N 660 -100 660 -200 {lab=VDDH}
N 220 200 260 200 {lab=VSSH}
N 260 200 620 200 {lab=VSSH}
N 620 200 660 200 {lab=VSSH}
N 660 200 760 200 {lab=VSSH}
N 220 130 220 200 {lab=VSSH}
N 220 100 260 100 {lab=VSSH}
N 260 100 260 200 {lab=VSSH}
N 620 130 620 200 {lab=VSSH}
N 620 100 660 100 {lab=VSSH}
N 660 100 660 200 {lab=VSSH}
N 220 -70 220 0 {lab=VX}
N 220 0 220 70 {lab=VX}
N 220 0 300 0 {lab=VX}
N 620 -70 620 0 {lab=VY}
N 620 0 620 70 {lab=VY}
N 620 0 700 0 {lab=VY}
N 180 -100 140 -100 {lab=VY}
N 140 -100 140 0 {lab=VY}
N 140 0 140 100 {lab=VY}
N 140 100 180 100 {lab=VY}
N 100 0 140 0 {lab=VY}
N 580 -100 540 -100 {lab=VX}
N 540 -100 540 0 {lab=VX}
N 540 0 540 100 {lab=VX}
N 540 100 580 100 {lab=VX}
N 500 0 540 0 {lab=VX}
C {iopin.sym} 300 0 0 0 {name=p1 lab=VX sim_pinnumber=1}
C {iopin.sym} 700 0 0 0 {name=p2 lab=VY sim_pinnumber=2}
C {iopin.sym} 760 -200 0 0 {name=p3 lab=VDDH sim_pinnumber=3}
C {iopin.sym} 760 200 0 0 {name=p4 lab=VSSH sim_pinnumber=4}
C {lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=VY}
C {lab_pin.sym} 500 0 0 0 {name=l2 sig_type=std_logic lab=VX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MP1
L=0.5
W=2.52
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MN1
L=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MP2
L=0.5
W=2.52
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MN2
L=2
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
