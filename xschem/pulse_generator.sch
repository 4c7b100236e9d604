v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_generator} 60 -1040 0 0 0.5 0.5 {}
T {MP0/MN0 invert VIN to VINB. Each edge detector has its own chain of three inverters: MP4/MN4 to MP6/MN6
delay VIN to S1 ... S3, and MP1/MN1 to MP3/MN3 delay VINB to R1 ... R3. The first stage of each
chain is a NAND of its input and the other edge gate's output (MPA/MNA), so the chain re-arms as soon as
the other gate fires. Stage 1 falls slowly (long MN1, MN4); stages 2 and 3 are fast both ways.
The set NAND (MPS1, MPS2, MNS1, MNS2) pulls SETB low while VIN and S3 are both high, and the reset NAND
(MPR1, MPR2, MNR1, MNR2) pulls RESETB low while VINB and R3 are both high.
MPGS/MNGS and MPGR/MNGR drive the pulldown gates GS and GR.
Every NMOS finger is 0.42 um wide and every PMOS finger 0.84 um.} 60 -980 0 0 0.25 0.25 {}
N 220 -130 220 -200 {lab=VDDL}
N 220 -100 260 -100 {lab=VDDL}
N 260 -100 260 -200 {lab=VDDL}
N 220 130 220 200 {lab=VSSL}
N 220 100 260 100 {lab=VSSL}
N 260 100 260 200 {lab=VSSL}
N 220 -70 220 0 {lab=VINB}
N 220 0 220 70 {lab=VINB}
N 180 -100 140 -100 {lab=VIN}
N 140 -100 140 0 {lab=VIN}
N 140 0 140 100 {lab=VIN}
N 140 100 180 100 {lab=VIN}
N 80 0 140 0 {lab=VIN}
N 420 -130 420 -200 {lab=VDDL}
N 420 -100 460 -100 {lab=VDDL}
N 460 -100 460 -200 {lab=VDDL}
N 420 100 460 100 {lab=VSSL}
N 460 100 460 200 {lab=VSSL}
N 420 -70 420 0 {lab=R1}
N 420 0 420 70 {lab=R1}
N 380 -100 340 -100 {lab=VINB}
N 340 -100 340 0 {lab=VINB}
N 340 0 340 100 {lab=VINB}
N 340 100 380 100 {lab=VINB}
N 220 0 280 0 {lab=VINB}
N 280 0 340 0 {lab=VINB}
N 620 -130 620 -200 {lab=VDDL}
N 620 -100 660 -100 {lab=VDDL}
N 660 -100 660 -200 {lab=VDDL}
N 620 130 620 200 {lab=VSSL}
N 620 100 660 100 {lab=VSSL}
N 660 100 660 200 {lab=VSSL}
N 620 -70 620 0 {lab=R2}
N 620 0 620 70 {lab=R2}
N 580 -100 540 -100 {lab=R1}
N 540 -100 540 0 {lab=R1}
N 540 0 540 100 {lab=R1}
N 540 100 580 100 {lab=R1}
N 420 0 480 0 {lab=R1}
N 480 0 540 0 {lab=R1}
N 820 -130 820 -200 {lab=VDDL}
N 820 -100 860 -100 {lab=VDDL}
N 860 -100 860 -200 {lab=VDDL}
N 820 130 820 200 {lab=VSSL}
N 820 100 860 100 {lab=VSSL}
N 860 100 860 200 {lab=VSSL}
N 820 -70 820 0 {lab=R3}
N 820 0 820 70 {lab=R3}
N 780 -100 740 -100 {lab=R2}
N 740 -100 740 0 {lab=R2}
N 740 0 740 100 {lab=R2}
N 740 100 780 100 {lab=R2}
N 620 0 680 0 {lab=R2}
N 680 0 740 0 {lab=R2}
N 820 0 900 0 {lab=R3}
N 160 -200 220 -200 {lab=VDDL}
N 220 -200 260 -200 {lab=VDDL}
N 260 -200 420 -200 {lab=VDDL}
N 420 -200 460 -200 {lab=VDDL}
N 460 -200 620 -200 {lab=VDDL}
N 620 -200 660 -200 {lab=VDDL}
N 660 -200 820 -200 {lab=VDDL}
N 820 -200 860 -200 {lab=VDDL}
N 860 -200 920 -200 {lab=VDDL}
N 160 200 220 200 {lab=VSSL}
N 220 200 260 200 {lab=VSSL}
N 260 200 420 200 {lab=VSSL}
N 420 200 460 200 {lab=VSSL}
N 460 200 620 200 {lab=VSSL}
N 620 200 660 200 {lab=VSSL}
N 660 200 820 200 {lab=VSSL}
N 820 200 860 200 {lab=VSSL}
N 860 200 920 200 {lab=VSSL}
N 220 570 220 500 {lab=VDDL}
N 380 570 380 500 {lab=VDDL}
N 220 600 260 600 {lab=VDDL}
N 260 600 260 500 {lab=VDDL}
N 380 600 420 600 {lab=VDDL}
N 420 600 420 500 {lab=VDDL}
N 220 630 220 700 {lab=SETB}
N 220 700 220 770 {lab=SETB}
N 380 630 380 700 {lab=SETB}
N 380 700 220 700 {lab=SETB}
N 220 830 220 850 {lab=XS}
N 220 850 220 970 {lab=XS}
N 220 850 180 850 {lab=XS}
N 220 1030 220 1200 {lab=VSSL}
N 220 800 260 800 {lab=VSSL}
N 260 800 260 1000 {lab=VSSL}
N 260 1000 260 1200 {lab=VSSL}
N 220 1000 260 1000 {lab=VSSL}
N 180 600 140 600 {lab=VIN}
N 140 600 140 700 {lab=VIN}
N 140 700 140 800 {lab=VIN}
N 140 800 180 800 {lab=VIN}
N 80 700 140 700 {lab=VIN}
N 340 600 320 600 {lab=R2}
N 320 600 320 560 {lab=R2}
N 180 1000 80 1000 {lab=R2}
N 620 570 620 500 {lab=VDDL}
N 620 600 660 600 {lab=VDDL}
N 660 600 660 500 {lab=VDDL}
N 620 1130 620 1200 {lab=VSSL}
N 620 1100 660 1100 {lab=VSSL}
N 660 1100 660 1200 {lab=VSSL}
N 620 630 620 850 {lab=GS}
N 620 850 620 1070 {lab=GS}
N 580 600 540 600 {lab=SETB}
N 540 600 540 700 {lab=SETB}
N 540 700 540 850 {lab=SETB}
N 540 850 540 1100 {lab=SETB}
N 540 1100 580 1100 {lab=SETB}
N 380 700 460 700 {lab=SETB}
N 460 700 540 700 {lab=SETB}
N 620 850 720 850 {lab=GS}
N 1020 570 1020 500 {lab=VDDL}
N 1180 570 1180 500 {lab=VDDL}
N 1020 600 1060 600 {lab=VDDL}
N 1060 600 1060 500 {lab=VDDL}
N 1180 600 1220 600 {lab=VDDL}
N 1220 600 1220 500 {lab=VDDL}
N 1020 630 1020 700 {lab=RESETB}
N 1020 700 1020 770 {lab=RESETB}
N 1180 630 1180 700 {lab=RESETB}
N 1180 700 1020 700 {lab=RESETB}
N 1020 830 1020 850 {lab=XR}
N 1020 850 1020 970 {lab=XR}
N 1020 850 980 850 {lab=XR}
N 1020 1030 1020 1200 {lab=VSSL}
N 1020 800 1060 800 {lab=VSSL}
N 1060 800 1060 1000 {lab=VSSL}
N 1060 1000 1060 1200 {lab=VSSL}
N 1020 1000 1060 1000 {lab=VSSL}
N 980 600 940 600 {lab=VINB}
N 940 600 940 700 {lab=VINB}
N 940 700 940 800 {lab=VINB}
N 940 800 980 800 {lab=VINB}
N 880 700 940 700 {lab=VINB}
N 1140 600 1120 600 {lab=R3}
N 1120 600 1120 560 {lab=R3}
N 980 1000 880 1000 {lab=R3}
N 1420 570 1420 500 {lab=VDDL}
N 1420 600 1460 600 {lab=VDDL}
N 1460 600 1460 500 {lab=VDDL}
N 1420 1130 1420 1200 {lab=VSSL}
N 1420 1100 1460 1100 {lab=VSSL}
N 1460 1100 1460 1200 {lab=VSSL}
N 1420 630 1420 850 {lab=GR}
N 1420 850 1420 1070 {lab=GR}
N 1380 600 1340 600 {lab=RESETB}
N 1340 600 1340 700 {lab=RESETB}
N 1340 700 1340 850 {lab=RESETB}
N 1340 850 1340 1100 {lab=RESETB}
N 1340 1100 1380 1100 {lab=RESETB}
N 1180 700 1260 700 {lab=RESETB}
N 1260 700 1340 700 {lab=RESETB}
N 1420 850 1520 850 {lab=GR}
N 160 500 220 500 {lab=VDDL}
N 220 500 260 500 {lab=VDDL}
N 260 500 380 500 {lab=VDDL}
N 380 500 420 500 {lab=VDDL}
N 420 500 620 500 {lab=VDDL}
N 620 500 660 500 {lab=VDDL}
N 660 500 1020 500 {lab=VDDL}
N 1020 500 1060 500 {lab=VDDL}
N 1060 500 1180 500 {lab=VDDL}
N 1180 500 1220 500 {lab=VDDL}
N 1220 500 1420 500 {lab=VDDL}
N 1420 500 1460 500 {lab=VDDL}
N 1460 500 1600 500 {lab=VDDL}
N 160 1200 220 1200 {lab=VSSL}
N 220 1200 260 1200 {lab=VSSL}
N 260 1200 620 1200 {lab=VSSL}
N 620 1200 660 1200 {lab=VSSL}
N 660 1200 1020 1200 {lab=VSSL}
N 1020 1200 1060 1200 {lab=VSSL}
N 1060 1200 1420 1200 {lab=VSSL}
N 1420 1200 1460 1200 {lab=VSSL}
N 1460 1200 1600 1200 {lab=VSSL}
C {ipin.sym} 80 0 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {opin.sym} 720 850 0 0 {name=p2 lab=GS sim_pinnumber=2}
C {opin.sym} 1520 850 0 0 {name=p3 lab=GR sim_pinnumber=3}
C {iopin.sym} 1600 500 0 0 {name=p4 lab=VDDL sim_pinnumber=4}
C {iopin.sym} 1600 1200 0 0 {name=p5 lab=VSSL sim_pinnumber=5}
C {lab_pin.sym} 280 0 3 0 {name=l1 sig_type=std_logic lab=VINB}
C {lab_pin.sym} 480 0 3 0 {name=l2 sig_type=std_logic lab=R1}
C {lab_pin.sym} 680 0 3 0 {name=l3 sig_type=std_logic lab=R2}
C {lab_pin.sym} 900 0 2 0 {name=l4 sig_type=std_logic lab=R3}
C {lab_pin.sym} 920 -200 2 0 {name=l5 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 920 200 2 0 {name=l6 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 180 850 0 0 {name=l7 sig_type=std_logic lab=XS}
C {lab_pin.sym} 80 700 0 0 {name=l8 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 320 560 3 0 {name=l9 sig_type=std_logic lab=S3}
C {lab_pin.sym} 80 1000 0 0 {name=l10 sig_type=std_logic lab=S3}
C {lab_pin.sym} 460 700 3 0 {name=l11 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 980 850 0 0 {name=l12 sig_type=std_logic lab=XR}
C {lab_pin.sym} 880 700 0 0 {name=l13 sig_type=std_logic lab=VINB}
C {lab_pin.sym} 1120 560 3 0 {name=l14 sig_type=std_logic lab=R3}
C {lab_pin.sym} 880 1000 0 0 {name=l15 sig_type=std_logic lab=R3}
C {lab_pin.sym} 1260 700 3 0 {name=l16 sig_type=std_logic lab=RESETB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP0
L=0.15
W=6.72
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN0
L=0.15
W=2.52
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP1
L=0.15
W=6.72
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP2
L=0.15
W=3.36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN2
L=0.15
W=1.68
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MP3
L=0.15
W=3.36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN3
L=0.15
W=1.68
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPS1
L=0.15
W=1.68
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=MPS2
L=0.15
W=3.36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNS1
L=0.15
W=2.52
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNS2
L=0.15
W=2.52
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPGS
L=0.15
W=3.36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MNGS
L=0.15
W=1.68
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPR1
L=0.15
W=1.68
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1160 600 0 0 {name=MPR2
L=0.15
W=3.36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNR1
L=0.15
W=2.52
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MNR2
L=0.15
W=2.52
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPGR
L=0.15
W=3.36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MNGR
L=0.15
W=1.68
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 -630 420 -700 {lab=VDDL}
N 420 -600 460 -600 {lab=VDDL}
N 460 -600 460 -700 {lab=VDDL}
N 420 -400 460 -400 {lab=VSSL}
N 460 -400 460 -300 {lab=VSSL}
N 420 -570 420 -500 {lab=S1}
N 420 -500 420 -430 {lab=S1}
N 380 -600 340 -600 {lab=VIN}
N 340 -600 340 -500 {lab=VIN}
N 340 -500 340 -400 {lab=VIN}
N 340 -400 380 -400 {lab=VIN}
N 620 -630 620 -700 {lab=VDDL}
N 620 -600 660 -600 {lab=VDDL}
N 660 -600 660 -700 {lab=VDDL}
N 620 -370 620 -300 {lab=VSSL}
N 620 -400 660 -400 {lab=VSSL}
N 660 -400 660 -300 {lab=VSSL}
N 620 -570 620 -500 {lab=S2}
N 620 -500 620 -430 {lab=S2}
N 580 -600 540 -600 {lab=S1}
N 540 -600 540 -500 {lab=S1}
N 540 -500 540 -400 {lab=S1}
N 540 -400 580 -400 {lab=S1}
N 420 -500 480 -500 {lab=S1}
N 480 -500 540 -500 {lab=S1}
N 820 -630 820 -700 {lab=VDDL}
N 820 -600 860 -600 {lab=VDDL}
N 860 -600 860 -700 {lab=VDDL}
N 820 -370 820 -300 {lab=VSSL}
N 820 -400 860 -400 {lab=VSSL}
N 860 -400 860 -300 {lab=VSSL}
N 820 -570 820 -500 {lab=S3}
N 820 -500 820 -430 {lab=S3}
N 780 -600 740 -600 {lab=S2}
N 740 -600 740 -500 {lab=S2}
N 740 -500 740 -400 {lab=S2}
N 740 -400 780 -400 {lab=S2}
N 620 -500 680 -500 {lab=S2}
N 680 -500 740 -500 {lab=S2}
N 820 -500 900 -500 {lab=S3}
N 420 -700 460 -700 {lab=VDDL}
N 460 -700 620 -700 {lab=VDDL}
N 620 -700 660 -700 {lab=VDDL}
N 660 -700 820 -700 {lab=VDDL}
N 820 -700 860 -700 {lab=VDDL}
N 860 -700 920 -700 {lab=VDDL}
N 420 -300 460 -300 {lab=VSSL}
N 460 -300 620 -300 {lab=VSSL}
N 620 -300 660 -300 {lab=VSSL}
N 660 -300 820 -300 {lab=VSSL}
N 820 -300 860 -300 {lab=VSSL}
N 860 -300 920 -300 {lab=VSSL}
C {lab_pin.sym} 480 -500 3 0 {name=l2s sig_type=std_logic lab=S1}
C {lab_pin.sym} 680 -500 3 0 {name=l3s sig_type=std_logic lab=S2}
C {lab_pin.sym} 900 -500 2 0 {name=l4s sig_type=std_logic lab=S3}
C {lab_pin.sym} 920 -700 2 0 {name=l5s sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 920 -300 2 0 {name=l6s sig_type=std_logic lab=VSSL}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MP4
L=0.15
W=6.72
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MN4
L=0.42
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MP5
L=0.15
W=3.36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MN5
L=0.15
W=1.68
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MP6
L=0.15
W=3.36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MN6
L=0.15
W=1.68
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 1 {name=lXR1 sig_type=std_logic lab=XR1}
C {lab_pin.sym} 420 -370 0 1 {name=lXS1 sig_type=std_logic lab=XS1}
C {lab_pin.sym} 340 -500 0 0 {name=l17 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 420 -700 0 0 {name=l18 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 420 -300 0 0 {name=l19 sig_type=std_logic lab=VSSL}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MPA4
L=0.15
W=1.68
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1120 -570 1160 -570 {lab=S1}
C {lab_pin.sym} 1160 -570 0 1 {name=la1 sig_type=std_logic lab=S1}
N 1120 -630 1160 -630 {lab=VDDL}
C {lab_pin.sym} 1160 -630 0 1 {name=la2 sig_type=std_logic lab=VDDL}
N 1080 -600 1040 -600 {lab=RESETB}
C {lab_pin.sym} 1040 -600 0 0 {name=la3 sig_type=std_logic lab=RESETB}
N 1120 -600 1160 -600 {lab=VDDL}
C {lab_pin.sym} 1160 -600 0 1 {name=la4 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MNA4
L=0.15
W=1.26
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 -430 1160 -430 {lab=XS1}
C {lab_pin.sym} 1160 -430 0 1 {name=la5 sig_type=std_logic lab=XS1}
N 1120 -370 1160 -370 {lab=VSSL}
C {lab_pin.sym} 1160 -370 0 1 {name=la6 sig_type=std_logic lab=VSSL}
N 1080 -400 1040 -400 {lab=RESETB}
C {lab_pin.sym} 1040 -400 0 0 {name=la7 sig_type=std_logic lab=RESETB}
N 1120 -400 1160 -400 {lab=VSSL}
C {lab_pin.sym} 1160 -400 0 1 {name=la8 sig_type=std_logic lab=VSSL}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MPA1
L=0.15
W=1.68
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1120 -70 1160 -70 {lab=R1}
C {lab_pin.sym} 1160 -70 0 1 {name=la9 sig_type=std_logic lab=R1}
N 1120 -130 1160 -130 {lab=VDDL}
C {lab_pin.sym} 1160 -130 0 1 {name=la10 sig_type=std_logic lab=VDDL}
N 1080 -100 1040 -100 {lab=SETB}
C {lab_pin.sym} 1040 -100 0 0 {name=la11 sig_type=std_logic lab=SETB}
N 1120 -100 1160 -100 {lab=VDDL}
C {lab_pin.sym} 1160 -100 0 1 {name=la12 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MNA1
L=0.15
W=1.26
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 70 1160 70 {lab=XR1}
C {lab_pin.sym} 1160 70 0 1 {name=la13 sig_type=std_logic lab=XR1}
N 1120 130 1160 130 {lab=VSSL}
C {lab_pin.sym} 1160 130 0 1 {name=la14 sig_type=std_logic lab=VSSL}
N 1080 100 1040 100 {lab=SETB}
C {lab_pin.sym} 1040 100 0 0 {name=la15 sig_type=std_logic lab=SETB}
N 1120 100 1160 100 {lab=VSSL}
C {lab_pin.sym} 1160 100 0 1 {name=la16 sig_type=std_logic lab=VSSL}
