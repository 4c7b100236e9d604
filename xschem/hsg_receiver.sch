v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hsg_receiver} 60 -520 0 0 0.5 0.5 {}
T {MN1 pulls N1 down against the load MND, MNE and MP1, which sets the falling threshold.
MPF, switched by N2, adds pull-up while HSG is low, which raises the rising threshold.
MN2/MP2, MN3/MP3 and MN4/MP4 buffer N1 to SELB and SEL at full swing.
Every NMOS finger is 4 um wide and every PMOS finger 0.42 um.} 60 -480 0 0 0.25 0.25 {}
N 220 -320 220 -280 {lab=VDDH}
N 180 -250 160 -250 {lab=VDDH}
N 160 -250 160 -320 {lab=VDDH}
N 220 -250 260 -250 {lab=VSSH}
N 220 -220 220 -200 {lab=PE}
N 220 -200 220 -180 {lab=PE}
N 180 -150 160 -150 {lab=PE}
N 160 -150 160 -200 {lab=PE}
N 160 -200 220 -200 {lab=PE}
N 220 -150 260 -150 {lab=VSSH}
N 220 -120 220 -100 {lab=PD}
N 220 -100 220 -80 {lab=PD}
N 180 -50 120 -50 {lab=HSG}
N 220 -50 260 -50 {lab=VDDH}
N 220 -20 220 60 {lab=N1}
N 220 60 220 170 {lab=N1}
N 220 230 220 320 {lab=VSSH}
N 180 200 120 200 {lab=HSG}
N 120 -50 120 200 {lab=HSG}
N 220 200 260 200 {lab=VSSH}
N 260 200 260 320 {lab=VSSH}
N 460 -320 460 -280 {lab=VDDH}
N 460 -250 500 -250 {lab=VDDH}
N 500 -250 500 -320 {lab=VDDH}
N 420 -250 380 -250 {lab=N2}
N 460 -220 460 60 {lab=N1}
N 220 60 300 60 {lab=N1}
N 300 60 460 60 {lab=N1}
N 460 60 540 60 {lab=N1}
N 620 -320 620 -130 {lab=VDDH}
N 620 -100 660 -100 {lab=VDDH}
N 660 -100 660 -320 {lab=VDDH}
N 620 320 620 130 {lab=VSSH}
N 620 100 660 100 {lab=VSSH}
N 660 100 660 320 {lab=VSSH}
N 620 -70 620 0 {lab=N2}
N 620 0 620 70 {lab=N2}
N 580 -100 540 -100 {lab=N1}
N 580 100 540 100 {lab=N1}
N 540 -100 540 60 {lab=N1}
N 540 60 540 100 {lab=N1}
N 820 -320 820 -130 {lab=VDDH}
N 820 -100 860 -100 {lab=VDDH}
N 860 -100 860 -320 {lab=VDDH}
N 820 320 820 130 {lab=VSSH}
N 820 100 860 100 {lab=VSSH}
N 860 100 860 320 {lab=VSSH}
N 820 -70 820 0 {lab=SELB}
N 820 0 820 70 {lab=SELB}
N 780 -100 740 -100 {lab=N2}
N 780 100 740 100 {lab=N2}
N 620 0 680 0 {lab=N2}
N 680 0 740 0 {lab=N2}
N 740 -100 740 0 {lab=N2}
N 740 0 740 100 {lab=N2}
N 1020 -320 1020 -130 {lab=VDDH}
N 1020 -100 1060 -100 {lab=VDDH}
N 1060 -100 1060 -320 {lab=VDDH}
N 1020 320 1020 130 {lab=VSSH}
N 1020 100 1060 100 {lab=VSSH}
N 1060 100 1060 320 {lab=VSSH}
N 1020 -70 1020 0 {lab=SEL}
N 1020 0 1020 70 {lab=SEL}
N 980 -100 940 -100 {lab=SELB}
N 980 100 940 100 {lab=SELB}
N 820 0 880 0 {lab=SELB}
N 880 0 940 0 {lab=SELB}
N 940 -100 940 0 {lab=SELB}
N 940 0 940 100 {lab=SELB}
N 880 0 880 220 {lab=SELB}
N 1020 0 1100 0 {lab=SEL}
N 160 -320 220 -320 {lab=VDDH}
N 220 -320 460 -320 {lab=VDDH}
N 460 -320 500 -320 {lab=VDDH}
N 500 -320 620 -320 {lab=VDDH}
N 620 -320 660 -320 {lab=VDDH}
N 660 -320 820 -320 {lab=VDDH}
N 820 -320 860 -320 {lab=VDDH}
N 860 -320 1020 -320 {lab=VDDH}
N 1020 -320 1060 -320 {lab=VDDH}
N 1060 -320 1140 -320 {lab=VDDH}
N 160 320 220 320 {lab=VSSH}
N 220 320 260 320 {lab=VSSH}
N 260 320 620 320 {lab=VSSH}
N 620 320 660 320 {lab=VSSH}
N 660 320 820 320 {lab=VSSH}
N 820 320 860 320 {lab=VSSH}
N 860 320 1020 320 {lab=VSSH}
N 1020 320 1060 320 {lab=VSSH}
N 1060 320 1140 320 {lab=VSSH}
C {ipin.sym} 120 200 0 0 {name=p1 lab=HSG sim_pinnumber=1}
C {opin.sym} 880 220 0 0 {name=p3 lab=SELB sim_pinnumber=3}
C {opin.sym} 1100 0 0 0 {name=p2 lab=SEL sim_pinnumber=2}
C {iopin.sym} 1140 -320 0 0 {name=p4 lab=VDDH sim_pinnumber=4}
C {iopin.sym} 1140 320 0 0 {name=p5 lab=VSSH sim_pinnumber=5}
C {lab_pin.sym} 260 -250 2 0 {name=l1 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 160 -200 0 0 {name=l2 sig_type=std_logic lab=PE}
C {lab_pin.sym} 260 -150 2 0 {name=l3 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 220 -100 2 0 {name=l4 sig_type=std_logic lab=PD}
C {lab_pin.sym} 260 -50 2 0 {name=l5 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 380 -250 0 0 {name=l6 sig_type=std_logic lab=N2}
C {lab_pin.sym} 300 60 3 0 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 680 0 3 0 {name=l8 sig_type=std_logic lab=N2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -250 0 0 {name=MND
L=0.7
W=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -150 0 0 {name=MNE
L=0.7
W=8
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -50 0 0 {name=MP1
L=2
W=0.42
nf=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MN1
L=1.5
W=72
nf=18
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -250 0 0 {name=MPF
L=0.8
W=0.42
nf=1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MP2
L=0.5
W=2.52
nf=6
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
L=0.5
W=4
nf=1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -100 0 0 {name=MP3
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MN3
L=0.5
W=8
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MP4
L=0.5
W=5.04
nf=12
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MN4
L=0.5
W=8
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
