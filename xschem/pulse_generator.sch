v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_generator} 60 -540 0 0 0.5 0.5 {}
T {MP0/MN0 invert VIN to VINB, and eleven inverters (MP1/MN1 to MP11/MN11) delay VINB to D1 ... D11.
The set NAND (MPS1, MPS2, MNS1, MNS2) pulls SETB low while VIN and D10 are both high, and the reset NAND
(MPR1, MPR2, MNR1, MNR2) pulls RESETB low while VINB and D11 are both high.
MPGS/MNGS and MPGR/MNGR drive the pulldown gates GS and GR.
Every NMOS finger is 0.42 um wide and every PMOS finger 0.84 um.} 60 -480 0 0 0.25 0.25 {}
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
N 420 130 420 200 {lab=VSSL}
N 420 100 460 100 {lab=VSSL}
N 460 100 460 200 {lab=VSSL}
N 420 -70 420 0 {lab=D1}
N 420 0 420 70 {lab=D1}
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
N 620 -70 620 0 {lab=D2}
N 620 0 620 70 {lab=D2}
N 580 -100 540 -100 {lab=D1}
N 540 -100 540 0 {lab=D1}
N 540 0 540 100 {lab=D1}
N 540 100 580 100 {lab=D1}
N 420 0 480 0 {lab=D1}
N 480 0 540 0 {lab=D1}
N 820 -130 820 -200 {lab=VDDL}
N 820 -100 860 -100 {lab=VDDL}
N 860 -100 860 -200 {lab=VDDL}
N 820 130 820 200 {lab=VSSL}
N 820 100 860 100 {lab=VSSL}
N 860 100 860 200 {lab=VSSL}
N 820 -70 820 0 {lab=D3}
N 820 0 820 70 {lab=D3}
N 780 -100 740 -100 {lab=D2}
N 740 -100 740 0 {lab=D2}
N 740 0 740 100 {lab=D2}
N 740 100 780 100 {lab=D2}
N 620 0 680 0 {lab=D2}
N 680 0 740 0 {lab=D2}
N 1020 -130 1020 -200 {lab=VDDL}
N 1020 -100 1060 -100 {lab=VDDL}
N 1060 -100 1060 -200 {lab=VDDL}
N 1020 130 1020 200 {lab=VSSL}
N 1020 100 1060 100 {lab=VSSL}
N 1060 100 1060 200 {lab=VSSL}
N 1020 -70 1020 0 {lab=D4}
N 1020 0 1020 70 {lab=D4}
N 980 -100 940 -100 {lab=D3}
N 940 -100 940 0 {lab=D3}
N 940 0 940 100 {lab=D3}
N 940 100 980 100 {lab=D3}
N 820 0 880 0 {lab=D3}
N 880 0 940 0 {lab=D3}
N 1220 -130 1220 -200 {lab=VDDL}
N 1220 -100 1260 -100 {lab=VDDL}
N 1260 -100 1260 -200 {lab=VDDL}
N 1220 130 1220 200 {lab=VSSL}
N 1220 100 1260 100 {lab=VSSL}
N 1260 100 1260 200 {lab=VSSL}
N 1220 -70 1220 0 {lab=D5}
N 1220 0 1220 70 {lab=D5}
N 1180 -100 1140 -100 {lab=D4}
N 1140 -100 1140 0 {lab=D4}
N 1140 0 1140 100 {lab=D4}
N 1140 100 1180 100 {lab=D4}
N 1020 0 1080 0 {lab=D4}
N 1080 0 1140 0 {lab=D4}
N 1420 -130 1420 -200 {lab=VDDL}
N 1420 -100 1460 -100 {lab=VDDL}
N 1460 -100 1460 -200 {lab=VDDL}
N 1420 130 1420 200 {lab=VSSL}
N 1420 100 1460 100 {lab=VSSL}
N 1460 100 1460 200 {lab=VSSL}
N 1420 -70 1420 0 {lab=D6}
N 1420 0 1420 70 {lab=D6}
N 1380 -100 1340 -100 {lab=D5}
N 1340 -100 1340 0 {lab=D5}
N 1340 0 1340 100 {lab=D5}
N 1340 100 1380 100 {lab=D5}
N 1220 0 1280 0 {lab=D5}
N 1280 0 1340 0 {lab=D5}
N 1620 -130 1620 -200 {lab=VDDL}
N 1620 -100 1660 -100 {lab=VDDL}
N 1660 -100 1660 -200 {lab=VDDL}
N 1620 130 1620 200 {lab=VSSL}
N 1620 100 1660 100 {lab=VSSL}
N 1660 100 1660 200 {lab=VSSL}
N 1620 -70 1620 0 {lab=D7}
N 1620 0 1620 70 {lab=D7}
N 1580 -100 1540 -100 {lab=D6}
N 1540 -100 1540 0 {lab=D6}
N 1540 0 1540 100 {lab=D6}
N 1540 100 1580 100 {lab=D6}
N 1420 0 1480 0 {lab=D6}
N 1480 0 1540 0 {lab=D6}
N 1820 -130 1820 -200 {lab=VDDL}
N 1820 -100 1860 -100 {lab=VDDL}
N 1860 -100 1860 -200 {lab=VDDL}
N 1820 130 1820 200 {lab=VSSL}
N 1820 100 1860 100 {lab=VSSL}
N 1860 100 1860 200 {lab=VSSL}
N 1820 -70 1820 0 {lab=D8}
N 1820 0 1820 70 {lab=D8}
N 1780 -100 1740 -100 {lab=D7}
N 1740 -100 1740 0 {lab=D7}
N 1740 0 1740 100 {lab=D7}
N 1740 100 1780 100 {lab=D7}
N 1620 0 1680 0 {lab=D7}
N 1680 0 1740 0 {lab=D7}
N 2020 -130 2020 -200 {lab=VDDL}
N 2020 -100 2060 -100 {lab=VDDL}
N 2060 -100 2060 -200 {lab=VDDL}
N 2020 130 2020 200 {lab=VSSL}
N 2020 100 2060 100 {lab=VSSL}
N 2060 100 2060 200 {lab=VSSL}
N 2020 -70 2020 0 {lab=D9}
N 2020 0 2020 70 {lab=D9}
N 1980 -100 1940 -100 {lab=D8}
N 1940 -100 1940 0 {lab=D8}
N 1940 0 1940 100 {lab=D8}
N 1940 100 1980 100 {lab=D8}
N 1820 0 1880 0 {lab=D8}
N 1880 0 1940 0 {lab=D8}
N 2220 -130 2220 -200 {lab=VDDL}
N 2220 -100 2260 -100 {lab=VDDL}
N 2260 -100 2260 -200 {lab=VDDL}
N 2220 130 2220 200 {lab=VSSL}
N 2220 100 2260 100 {lab=VSSL}
N 2260 100 2260 200 {lab=VSSL}
N 2220 -70 2220 0 {lab=D10}
N 2220 0 2220 70 {lab=D10}
N 2180 -100 2140 -100 {lab=D9}
N 2140 -100 2140 0 {lab=D9}
N 2140 0 2140 100 {lab=D9}
N 2140 100 2180 100 {lab=D9}
N 2020 0 2080 0 {lab=D9}
N 2080 0 2140 0 {lab=D9}
N 2420 -130 2420 -200 {lab=VDDL}
N 2420 -100 2460 -100 {lab=VDDL}
N 2460 -100 2460 -200 {lab=VDDL}
N 2420 130 2420 200 {lab=VSSL}
N 2420 100 2460 100 {lab=VSSL}
N 2460 100 2460 200 {lab=VSSL}
N 2420 -70 2420 0 {lab=D11}
N 2420 0 2420 70 {lab=D11}
N 2380 -100 2340 -100 {lab=D10}
N 2340 -100 2340 0 {lab=D10}
N 2340 0 2340 100 {lab=D10}
N 2340 100 2380 100 {lab=D10}
N 2220 0 2280 0 {lab=D10}
N 2280 0 2340 0 {lab=D10}
N 2420 0 2500 0 {lab=D11}
N 160 -200 220 -200 {lab=VDDL}
N 220 -200 260 -200 {lab=VDDL}
N 260 -200 420 -200 {lab=VDDL}
N 420 -200 460 -200 {lab=VDDL}
N 460 -200 620 -200 {lab=VDDL}
N 620 -200 660 -200 {lab=VDDL}
N 660 -200 820 -200 {lab=VDDL}
N 820 -200 860 -200 {lab=VDDL}
N 860 -200 1020 -200 {lab=VDDL}
N 1020 -200 1060 -200 {lab=VDDL}
N 1060 -200 1220 -200 {lab=VDDL}
N 1220 -200 1260 -200 {lab=VDDL}
N 1260 -200 1420 -200 {lab=VDDL}
N 1420 -200 1460 -200 {lab=VDDL}
N 1460 -200 1620 -200 {lab=VDDL}
N 1620 -200 1660 -200 {lab=VDDL}
N 1660 -200 1820 -200 {lab=VDDL}
N 1820 -200 1860 -200 {lab=VDDL}
N 1860 -200 2020 -200 {lab=VDDL}
N 2020 -200 2060 -200 {lab=VDDL}
N 2060 -200 2220 -200 {lab=VDDL}
N 2220 -200 2260 -200 {lab=VDDL}
N 2260 -200 2420 -200 {lab=VDDL}
N 2420 -200 2460 -200 {lab=VDDL}
N 2460 -200 2520 -200 {lab=VDDL}
N 160 200 220 200 {lab=VSSL}
N 220 200 260 200 {lab=VSSL}
N 260 200 420 200 {lab=VSSL}
N 420 200 460 200 {lab=VSSL}
N 460 200 620 200 {lab=VSSL}
N 620 200 660 200 {lab=VSSL}
N 660 200 820 200 {lab=VSSL}
N 820 200 860 200 {lab=VSSL}
N 860 200 1020 200 {lab=VSSL}
N 1020 200 1060 200 {lab=VSSL}
N 1060 200 1220 200 {lab=VSSL}
N 1220 200 1260 200 {lab=VSSL}
N 1260 200 1420 200 {lab=VSSL}
N 1420 200 1460 200 {lab=VSSL}
N 1460 200 1620 200 {lab=VSSL}
N 1620 200 1660 200 {lab=VSSL}
N 1660 200 1820 200 {lab=VSSL}
N 1820 200 1860 200 {lab=VSSL}
N 1860 200 2020 200 {lab=VSSL}
N 2020 200 2060 200 {lab=VSSL}
N 2060 200 2220 200 {lab=VSSL}
N 2220 200 2260 200 {lab=VSSL}
N 2260 200 2420 200 {lab=VSSL}
N 2420 200 2460 200 {lab=VSSL}
N 2460 200 2520 200 {lab=VSSL}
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
N 340 600 320 600 {lab=D10}
N 320 600 320 560 {lab=D10}
N 180 1000 80 1000 {lab=D10}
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
N 1140 600 1120 600 {lab=D11}
N 1120 600 1120 560 {lab=D11}
N 980 1000 880 1000 {lab=D11}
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
C {lab_pin.sym} 480 0 3 0 {name=l2 sig_type=std_logic lab=D1}
C {lab_pin.sym} 680 0 3 0 {name=l3 sig_type=std_logic lab=D2}
C {lab_pin.sym} 880 0 3 0 {name=l4 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1080 0 3 0 {name=l5 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1280 0 3 0 {name=l6 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1480 0 3 0 {name=l7 sig_type=std_logic lab=D6}
C {lab_pin.sym} 1680 0 3 0 {name=l8 sig_type=std_logic lab=D7}
C {lab_pin.sym} 1880 0 3 0 {name=l9 sig_type=std_logic lab=D8}
C {lab_pin.sym} 2080 0 3 0 {name=l10 sig_type=std_logic lab=D9}
C {lab_pin.sym} 2280 0 3 0 {name=l11 sig_type=std_logic lab=D10}
C {lab_pin.sym} 2500 0 2 0 {name=l12 sig_type=std_logic lab=D11}
C {lab_pin.sym} 2520 -200 2 0 {name=l13 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2520 200 2 0 {name=l14 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 180 850 0 0 {name=l15 sig_type=std_logic lab=XS}
C {lab_pin.sym} 80 700 0 0 {name=l16 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 320 560 3 0 {name=l17 sig_type=std_logic lab=D10}
C {lab_pin.sym} 80 1000 0 0 {name=l18 sig_type=std_logic lab=D10}
C {lab_pin.sym} 460 700 3 0 {name=l19 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 980 850 0 0 {name=l20 sig_type=std_logic lab=XR}
C {lab_pin.sym} 880 700 0 0 {name=l21 sig_type=std_logic lab=VINB}
C {lab_pin.sym} 1120 560 3 0 {name=l22 sig_type=std_logic lab=D11}
C {lab_pin.sym} 880 1000 0 0 {name=l23 sig_type=std_logic lab=D11}
C {lab_pin.sym} 1260 700 3 0 {name=l24 sig_type=std_logic lab=RESETB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP0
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
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN0
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN1
L=0.44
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN2
L=0.44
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MP3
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
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN3
L=0.44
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MP4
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN4
L=0.44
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MP5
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN5
L=0.44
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MP6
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MN6
L=0.44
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MP7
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MN7
L=0.44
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MP8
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MN8
L=0.44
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MP9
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
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MN9
L=0.44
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
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MP10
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MN10
L=0.44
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MP11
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MN11
L=0.44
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
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPS1
L=0.15
W=0.84
nf=1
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
W=0.84
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNS2
L=0.15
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
W=0.84
nf=1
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
W=0.84
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MNR2
L=0.15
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
