v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_buffer} 60 -400 0 0 0.5 0.5 {}
T {Two inverters drive VOUT from VY through YB.
MPD/MND repeat the first inverter on VX (output XB, not a port)
to give VX the same load as VY.} 60 -360 0 0 0.25 0.25 {}
N 220 -130 220 -200 {lab=VDDH}
N 220 -100 260 -100 {lab=VDDH}
N 260 -100 260 -200 {lab=VDDH}
N 220 130 220 200 {lab=VSSH}
N 220 100 260 100 {lab=VSSH}
N 260 100 260 200 {lab=VSSH}
N 220 -70 220 0 {lab=XB}
N 220 0 220 70 {lab=XB}
N 180 -100 140 -100 {lab=VX}
N 140 -100 140 0 {lab=VX}
N 140 0 140 100 {lab=VX}
N 140 100 180 100 {lab=VX}
N 570 -130 570 -200 {lab=VDDH}
N 570 -100 610 -100 {lab=VDDH}
N 610 -100 610 -200 {lab=VDDH}
N 570 130 570 200 {lab=VSSH}
N 570 100 610 100 {lab=VSSH}
N 610 100 610 200 {lab=VSSH}
N 570 -70 570 0 {lab=YB}
N 570 0 570 70 {lab=YB}
N 530 -100 490 -100 {lab=VY}
N 490 -100 490 0 {lab=VY}
N 490 0 490 100 {lab=VY}
N 490 100 530 100 {lab=VY}
N 920 -130 920 -200 {lab=VDDH}
N 920 -100 960 -100 {lab=VDDH}
N 960 -100 960 -200 {lab=VDDH}
N 920 130 920 200 {lab=VSSH}
N 920 100 960 100 {lab=VSSH}
N 960 100 960 200 {lab=VSSH}
N 920 -70 920 0 {lab=VOUT}
N 920 0 920 70 {lab=VOUT}
N 880 -100 840 -100 {lab=YB}
N 840 -100 840 0 {lab=YB}
N 840 0 840 100 {lab=YB}
N 840 100 880 100 {lab=YB}
N 100 0 140 0 {lab=VX}
N 220 0 300 0 {lab=XB}
N 440 0 490 0 {lab=VY}
N 570 0 700 0 {lab=YB}
N 700 0 840 0 {lab=YB}
N 920 0 1000 0 {lab=VOUT}
N 220 -200 260 -200 {lab=VDDH}
N 260 -200 570 -200 {lab=VDDH}
N 570 -200 610 -200 {lab=VDDH}
N 610 -200 920 -200 {lab=VDDH}
N 920 -200 960 -200 {lab=VDDH}
N 960 -200 1060 -200 {lab=VDDH}
N 220 200 260 200 {lab=VSSH}
N 260 200 570 200 {lab=VSSH}
N 570 200 610 200 {lab=VSSH}
N 610 200 920 200 {lab=VSSH}
N 920 200 960 200 {lab=VSSH}
N 960 200 1060 200 {lab=VSSH}
C {ipin.sym} 100 0 0 0 {name=p1 lab=VX sim_pinnumber=1}
C {ipin.sym} 440 0 0 0 {name=p2 lab=VY sim_pinnumber=2}
C {opin.sym} 1000 0 0 0 {name=p3 lab=VOUT sim_pinnumber=3}
C {iopin.sym} 1060 -200 0 0 {name=p4 lab=VDDH sim_pinnumber=4}
C {iopin.sym} 1060 200 0 0 {name=p5 lab=VSSH sim_pinnumber=5}
C {lab_pin.sym} 300 0 0 1 {name=l1 sig_type=std_logic lab=XB}
C {lab_wire.sym} 700 0 0 0 {name=l2 sig_type=std_logic lab=YB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 100 0 0 {name=MN1
L=0.5
W=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 -100 0 0 {name=MP1
L=0.5
W=2
nf=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=MN2
L=0.5
W=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -100 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MND
L=0.5
W=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MPD
L=0.5
W=2
nf=2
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
