v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux_pair} 60 -480 0 0 0.5 0.5 {}
T {MUX A (VA = SEL ? VX : VY)} 280 -380 0 0 0.3 0.3 {}
T {MUX B (VB = SEL ? VY : VX)} 840 -380 0 0 0.3 0.3 {}
T {Switches} 1420 -380 0 0 0.3 0.3 {}
N 380 -130 380 -160 {lab=VX}
N 380 -160 340 -160 {lab=VX}
N 380 130 380 160 {lab=VX}
N 380 160 340 160 {lab=VX}
N 380 -70 380 0 {lab=VA}
N 380 0 380 70 {lab=VA}
N 340 -100 300 -100 {lab=SELB}
N 340 100 300 100 {lab=SEL}
N 380 -100 420 -100 {lab=VDDH}
N 420 -100 420 -300 {lab=VDDH}
N 380 100 420 100 {lab=VSSH}
N 420 100 420 300 {lab=VSSH}
N 620 -130 620 -160 {lab=VY}
N 620 -160 580 -160 {lab=VY}
N 620 130 620 160 {lab=VY}
N 620 160 580 160 {lab=VY}
N 620 -70 620 0 {lab=VA}
N 620 0 620 70 {lab=VA}
N 580 -100 540 -100 {lab=SEL}
N 580 100 540 100 {lab=SELB}
N 620 -100 660 -100 {lab=VDDH}
N 660 -100 660 -300 {lab=VDDH}
N 620 100 660 100 {lab=VSSH}
N 660 100 660 300 {lab=VSSH}
N 380 0 620 0 {lab=VA}
N 620 0 700 0 {lab=VA}
N 940 -130 940 -160 {lab=VY}
N 940 -160 900 -160 {lab=VY}
N 940 130 940 160 {lab=VY}
N 940 160 900 160 {lab=VY}
N 940 -70 940 0 {lab=VB}
N 940 0 940 70 {lab=VB}
N 900 -100 860 -100 {lab=SELB}
N 900 100 860 100 {lab=SEL}
N 940 -100 980 -100 {lab=VDDH}
N 980 -100 980 -300 {lab=VDDH}
N 940 100 980 100 {lab=VSSH}
N 980 100 980 300 {lab=VSSH}
N 1180 -130 1180 -160 {lab=VX}
N 1180 -160 1140 -160 {lab=VX}
N 1180 130 1180 160 {lab=VX}
N 1180 160 1140 160 {lab=VX}
N 1180 -70 1180 0 {lab=VB}
N 1180 0 1180 70 {lab=VB}
N 1140 -100 1100 -100 {lab=SEL}
N 1140 100 1100 100 {lab=SELB}
N 1180 -100 1220 -100 {lab=VDDH}
N 1220 -100 1220 -300 {lab=VDDH}
N 1180 100 1220 100 {lab=VSSH}
N 1220 100 1220 300 {lab=VSSH}
N 940 0 1180 0 {lab=VB}
N 1180 0 1260 0 {lab=VB}
N 1500 -130 1500 -300 {lab=VDDH}
N 1500 -100 1540 -100 {lab=VDDH}
N 1540 -100 1540 -300 {lab=VDDH}
N 1500 130 1500 300 {lab=VSSH}
N 1500 100 1540 100 {lab=VSSH}
N 1540 100 1540 300 {lab=VSSH}
N 1500 -70 1500 -40 {lab=P5}
N 1500 -40 1580 -40 {lab=P5}
N 1500 70 1500 40 {lab=N10}
N 1500 40 1580 40 {lab=N10}
N 1460 -100 1420 -100 {lab=VA}
N 1420 -100 1420 0 {lab=VA}
N 1420 0 1420 100 {lab=VA}
N 1420 100 1460 100 {lab=VA}
N 1380 0 1420 0 {lab=VA}
N 1800 -130 1800 -300 {lab=VDDH}
N 1800 -100 1840 -100 {lab=VDDH}
N 1840 -100 1840 -300 {lab=VDDH}
N 1800 130 1800 300 {lab=VSSH}
N 1800 100 1840 100 {lab=VSSH}
N 1840 100 1840 300 {lab=VSSH}
N 1800 -70 1800 -40 {lab=P10}
N 1800 -40 1880 -40 {lab=P10}
N 1800 70 1800 40 {lab=N5}
N 1800 40 1880 40 {lab=N5}
N 1760 -100 1720 -100 {lab=VB}
N 1720 -100 1720 0 {lab=VB}
N 1720 0 1720 100 {lab=VB}
N 1720 100 1760 100 {lab=VB}
N 1680 0 1720 0 {lab=VB}
N 60 -90 120 -90 {lab=VX}
N 60 -30 120 -30 {lab=VY}
N 60 30 120 30 {lab=SEL}
N 60 90 120 90 {lab=SELB}
N 420 -300 660 -300 {lab=VDDH}
N 660 -300 980 -300 {lab=VDDH}
N 980 -300 1220 -300 {lab=VDDH}
N 1220 -300 1500 -300 {lab=VDDH}
N 1500 -300 1540 -300 {lab=VDDH}
N 1540 -300 1800 -300 {lab=VDDH}
N 1800 -300 1840 -300 {lab=VDDH}
N 1840 -300 1900 -300 {lab=VDDH}
N 420 300 660 300 {lab=VSSH}
N 660 300 980 300 {lab=VSSH}
N 980 300 1220 300 {lab=VSSH}
N 1220 300 1500 300 {lab=VSSH}
N 1500 300 1540 300 {lab=VSSH}
N 1540 300 1800 300 {lab=VSSH}
N 1800 300 1840 300 {lab=VSSH}
N 1840 300 1900 300 {lab=VSSH}
C {iopin.sym} 60 -90 0 1 {name=p1 lab=VX sim_pinnumber=1}
C {iopin.sym} 60 -30 0 1 {name=p2 lab=VY sim_pinnumber=2}
C {ipin.sym} 60 30 0 0 {name=p3 lab=SEL sim_pinnumber=3}
C {ipin.sym} 60 90 0 0 {name=p4 lab=SELB sim_pinnumber=4}
C {opin.sym} 700 0 0 0 {name=p5 lab=VA sim_pinnumber=5}
C {opin.sym} 1260 0 0 0 {name=p6 lab=VB sim_pinnumber=6}
C {iopin.sym} 1580 -40 0 0 {name=p7 lab=P5 sim_pinnumber=7}
C {iopin.sym} 1880 40 0 0 {name=p8 lab=N5 sim_pinnumber=8}
C {iopin.sym} 1880 -40 0 0 {name=p9 lab=P10 sim_pinnumber=9}
C {iopin.sym} 1580 40 0 0 {name=p10 lab=N10 sim_pinnumber=10}
C {iopin.sym} 1900 -300 0 0 {name=p11 lab=VDDH sim_pinnumber=11}
C {iopin.sym} 1900 300 0 0 {name=p12 lab=VSSH sim_pinnumber=12}
C {lab_pin.sym} 340 -160 0 0 {name=l1 sig_type=std_logic lab=VX}
C {lab_pin.sym} 340 160 0 0 {name=l2 sig_type=std_logic lab=VX}
C {lab_pin.sym} 300 -100 0 0 {name=l3 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 300 100 0 0 {name=l4 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 580 -160 0 0 {name=l5 sig_type=std_logic lab=VY}
C {lab_pin.sym} 580 160 0 0 {name=l6 sig_type=std_logic lab=VY}
C {lab_pin.sym} 540 -100 0 0 {name=l7 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 540 100 0 0 {name=l8 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 900 -160 0 0 {name=l9 sig_type=std_logic lab=VY}
C {lab_pin.sym} 900 160 0 0 {name=l10 sig_type=std_logic lab=VY}
C {lab_pin.sym} 860 -100 0 0 {name=l11 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 860 100 0 0 {name=l12 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1140 -160 0 0 {name=l13 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1140 160 0 0 {name=l14 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1100 -100 0 0 {name=l15 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1100 100 0 0 {name=l16 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 1380 0 0 0 {name=l17 sig_type=std_logic lab=VA}
C {lab_pin.sym} 1680 0 0 0 {name=l18 sig_type=std_logic lab=VB}
C {lab_pin.sym} 120 -90 0 1 {name=l19 sig_type=std_logic lab=VX}
C {lab_pin.sym} 120 -30 0 1 {name=l20 sig_type=std_logic lab=VY}
C {lab_pin.sym} 120 30 0 1 {name=l21 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 120 90 0 1 {name=l22 sig_type=std_logic lab=SELB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 100 0 0 {name=MNA1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -100 0 0 {name=MPA1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MNA2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MPA2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 100 0 0 {name=MNB1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -100 0 0 {name=MPB1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 100 0 0 {name=MNB2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -100 0 0 {name=MPB2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -100 0 0 {name=PM5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 -100 0 0 {name=PM10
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 100 0 0 {name=NM5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 100 0 0 {name=NM10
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
