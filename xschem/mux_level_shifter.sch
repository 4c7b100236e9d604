v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux_level_shifter} 60 -740 0 0 0.5 0.5 {}
T {Pulse-triggered shifter from VIN (VDDL over VSSL) to VOUT (VDDH over VSSH), with two 2:1 MUXes on VX and VY.
Set side: the pulldown drain DS feeds the PMOS diode of xset_pmos, whose copies PM3 (MB) and PM4 (MC, source P5) pull VY up
and whose third copy feeds the NMOS diode NS of xset_nmos, whose copies NM3 (MB) and NM4 (MC, source N5) pull VX down.
Reset side, the mirror image: DR, xreset_pmos with PM8 and PM9 (source P10) on VX, NR, xreset_nmos with NM8 and NM9 (source N10) on VY.
Each NMOS group's clamp MG holds its diode down while the latch already stands where its pulse would put it: VY for NS, VX for NR.
xmux gives VA = HSG ? VX : VY and VB = HSG ? VY : VX, and its switches PM5 (VA), NM5 (VB), PM10 (VB) and NM10 (VA)
join P5, N5, P10 and N10 to the rails. VOUT follows VY.} 60 -680 0 0 0.25 0.25 {}
C {pulse_generator.sym} 300 0 0 0 {name=xpulse}
N 150 -20 110 -20 {lab=VIN}
C {lab_pin.sym} 110 -20 0 0 {name=l1 sig_type=std_logic lab=VIN}
N 150 0 110 0 {lab=VDDL}
C {lab_pin.sym} 110 0 0 0 {name=l2 sig_type=std_logic lab=VDDL}
N 150 20 110 20 {lab=VSSL}
C {lab_pin.sym} 110 20 0 0 {name=l3 sig_type=std_logic lab=VSSL}
N 450 -20 490 -20 {lab=GS}
C {lab_pin.sym} 490 -20 0 1 {name=l4 sig_type=std_logic lab=GS}
N 450 0 490 0 {lab=GR}
C {lab_pin.sym} 490 0 0 1 {name=l5 sig_type=std_logic lab=GR}
C {pulldown_pair.sym} 800 0 0 0 {name=xpulldown}
N 650 -20 610 -20 {lab=GS}
C {lab_pin.sym} 610 -20 0 0 {name=l6 sig_type=std_logic lab=GS}
N 650 0 610 0 {lab=GR}
C {lab_pin.sym} 610 0 0 0 {name=l7 sig_type=std_logic lab=GR}
N 650 20 610 20 {lab=VSSL}
C {lab_pin.sym} 610 20 0 0 {name=l8 sig_type=std_logic lab=VSSL}
N 950 -20 990 -20 {lab=DS}
C {lab_pin.sym} 990 -20 0 1 {name=l9 sig_type=std_logic lab=DS}
N 950 0 990 0 {lab=DR}
C {lab_pin.sym} 990 0 0 1 {name=l10 sig_type=std_logic lab=DR}
C {pmos_mirror_group.sym} 1300 -300 0 0 {name=xset_pmos}
N 1150 -330 1110 -330 {lab=DS}
C {lab_pin.sym} 1110 -330 0 0 {name=l11 sig_type=std_logic lab=DS}
N 1150 -310 1110 -310 {lab=VDDH}
C {lab_pin.sym} 1110 -310 0 0 {name=l12 sig_type=std_logic lab=VDDH}
N 1450 -330 1490 -330 {lab=VY}
C {lab_pin.sym} 1490 -330 0 1 {name=l13 sig_type=std_logic lab=VY}
N 1450 -310 1490 -310 {lab=VY}
C {lab_pin.sym} 1490 -310 0 1 {name=l14 sig_type=std_logic lab=VY}
N 1450 -290 1490 -290 {lab=P5}
C {lab_pin.sym} 1490 -290 0 1 {name=l15 sig_type=std_logic lab=P5}
N 1450 -270 1490 -270 {lab=NS}
C {lab_pin.sym} 1490 -270 0 1 {name=l16 sig_type=std_logic lab=NS}
C {pmos_mirror_group.sym} 1300 300 0 0 {name=xreset_pmos}
N 1150 270 1110 270 {lab=DR}
C {lab_pin.sym} 1110 270 0 0 {name=l17 sig_type=std_logic lab=DR}
N 1150 290 1110 290 {lab=VDDH}
C {lab_pin.sym} 1110 290 0 0 {name=l18 sig_type=std_logic lab=VDDH}
N 1450 270 1490 270 {lab=VX}
C {lab_pin.sym} 1490 270 0 1 {name=l19 sig_type=std_logic lab=VX}
N 1450 290 1490 290 {lab=VX}
C {lab_pin.sym} 1490 290 0 1 {name=l20 sig_type=std_logic lab=VX}
N 1450 310 1490 310 {lab=P10}
C {lab_pin.sym} 1490 310 0 1 {name=l21 sig_type=std_logic lab=P10}
N 1450 330 1490 330 {lab=NR}
C {lab_pin.sym} 1490 330 0 1 {name=l22 sig_type=std_logic lab=NR}
C {nmos_mirror_group.sym} 1800 -300 0 0 {name=xset_nmos}
N 1650 -320 1610 -320 {lab=NS}
C {lab_pin.sym} 1610 -320 0 0 {name=l23 sig_type=std_logic lab=NS}
N 1650 -300 1610 -300 {lab=VDDH}
C {lab_pin.sym} 1610 -300 0 0 {name=l24 sig_type=std_logic lab=VDDH}
N 1650 -280 1610 -280 {lab=VSSH}
C {lab_pin.sym} 1610 -280 0 0 {name=l25 sig_type=std_logic lab=VSSH}
N 1950 -320 1990 -320 {lab=VX}
C {lab_pin.sym} 1990 -320 0 1 {name=l26 sig_type=std_logic lab=VX}
N 1950 -300 1990 -300 {lab=VX}
C {lab_pin.sym} 1990 -300 0 1 {name=l27 sig_type=std_logic lab=VX}
N 1950 -280 1990 -280 {lab=N5}
C {lab_pin.sym} 1990 -280 0 1 {name=l28 sig_type=std_logic lab=N5}
C {nmos_mirror_group.sym} 1800 300 0 0 {name=xreset_nmos}
N 1650 280 1610 280 {lab=NR}
C {lab_pin.sym} 1610 280 0 0 {name=l29 sig_type=std_logic lab=NR}
N 1650 300 1610 300 {lab=VDDH}
C {lab_pin.sym} 1610 300 0 0 {name=l30 sig_type=std_logic lab=VDDH}
N 1650 320 1610 320 {lab=VSSH}
C {lab_pin.sym} 1610 320 0 0 {name=l31 sig_type=std_logic lab=VSSH}
N 1950 280 1990 280 {lab=VY}
C {lab_pin.sym} 1990 280 0 1 {name=l32 sig_type=std_logic lab=VY}
N 1950 300 1990 300 {lab=VY}
C {lab_pin.sym} 1990 300 0 1 {name=l33 sig_type=std_logic lab=VY}
N 1950 320 1990 320 {lab=N10}
C {lab_pin.sym} 1990 320 0 1 {name=l34 sig_type=std_logic lab=N10}
N 1950 -260 1990 -260 {lab=NR}
C {lab_pin.sym} 1990 -260 0 1 {name=l90 sig_type=std_logic lab=NR}
N 1950 340 1990 340 {lab=NS}
C {lab_pin.sym} 1990 340 0 1 {name=l91 sig_type=std_logic lab=NS}
N 1650 -260 1610 -260 {lab=VY}
C {lab_pin.sym} 1610 -260 0 0 {name=l92 sig_type=std_logic lab=VY}
N 1650 340 1610 340 {lab=VX}
C {lab_pin.sym} 1610 340 0 0 {name=l93 sig_type=std_logic lab=VX}
C {latch_pair.sym} 2300 0 0 0 {name=xlatch}
N 2150 -20 2110 -20 {lab=VX}
C {lab_pin.sym} 2110 -20 0 0 {name=l35 sig_type=std_logic lab=VX}
N 2150 0 2110 0 {lab=VDDH}
C {lab_pin.sym} 2110 0 0 0 {name=l36 sig_type=std_logic lab=VDDH}
N 2150 20 2110 20 {lab=VSSH}
C {lab_pin.sym} 2110 20 0 0 {name=l37 sig_type=std_logic lab=VSSH}
N 2450 -20 2490 -20 {lab=VY}
C {lab_pin.sym} 2490 -20 0 1 {name=l38 sig_type=std_logic lab=VY}
C {output_buffer.sym} 2800 0 0 0 {name=xbuffer}
N 2650 -30 2610 -30 {lab=VX}
C {lab_pin.sym} 2610 -30 0 0 {name=l39 sig_type=std_logic lab=VX}
N 2650 -10 2610 -10 {lab=VY}
C {lab_pin.sym} 2610 -10 0 0 {name=l40 sig_type=std_logic lab=VY}
N 2650 10 2610 10 {lab=VDDH}
C {lab_pin.sym} 2610 10 0 0 {name=l41 sig_type=std_logic lab=VDDH}
N 2650 30 2610 30 {lab=VSSH}
C {lab_pin.sym} 2610 30 0 0 {name=l42 sig_type=std_logic lab=VSSH}
N 2950 -30 2990 -30 {lab=VOUT}
C {lab_pin.sym} 2990 -30 0 1 {name=l43 sig_type=std_logic lab=VOUT}
C {mux_pair.sym} 2300 700 0 0 {name=xmux}
N 2150 650 2110 650 {lab=VX}
C {lab_pin.sym} 2110 650 0 0 {name=l44 sig_type=std_logic lab=VX}
N 2150 670 2110 670 {lab=VY}
C {lab_pin.sym} 2110 670 0 0 {name=l45 sig_type=std_logic lab=VY}
N 2150 690 2110 690 {lab=SEL}
C {lab_pin.sym} 2110 690 0 0 {name=l46 sig_type=std_logic lab=SEL}
N 2150 710 2110 710 {lab=SELB}
C {lab_pin.sym} 2110 710 0 0 {name=l47 sig_type=std_logic lab=SELB}
N 2150 730 2110 730 {lab=VDDH}
C {lab_pin.sym} 2110 730 0 0 {name=l48 sig_type=std_logic lab=VDDH}
N 2150 750 2110 750 {lab=VSSH}
C {lab_pin.sym} 2110 750 0 0 {name=l49 sig_type=std_logic lab=VSSH}
N 2450 650 2490 650 {lab=VA}
C {lab_pin.sym} 2490 650 0 1 {name=l50 sig_type=std_logic lab=VA}
N 2450 670 2490 670 {lab=VB}
C {lab_pin.sym} 2490 670 0 1 {name=l51 sig_type=std_logic lab=VB}
N 2450 690 2490 690 {lab=P5}
C {lab_pin.sym} 2490 690 0 1 {name=l52 sig_type=std_logic lab=P5}
N 2450 710 2490 710 {lab=N5}
C {lab_pin.sym} 2490 710 0 1 {name=l53 sig_type=std_logic lab=N5}
N 2450 730 2490 730 {lab=P10}
C {lab_pin.sym} 2490 730 0 1 {name=l54 sig_type=std_logic lab=P10}
N 2450 750 2490 750 {lab=N10}
C {lab_pin.sym} 2490 750 0 1 {name=l55 sig_type=std_logic lab=N10}
C {hsg_receiver.sym} 1800 800 0 0 {name=xreceiver}
N 1650 780 1610 780 {lab=HSG}
C {lab_pin.sym} 1610 780 0 0 {name=l56 sig_type=std_logic lab=HSG}
N 1650 800 1610 800 {lab=VDDH}
C {lab_pin.sym} 1610 800 0 0 {name=l57 sig_type=std_logic lab=VDDH}
N 1650 820 1610 820 {lab=VSSH}
C {lab_pin.sym} 1610 820 0 0 {name=l58 sig_type=std_logic lab=VSSH}
N 1950 780 1990 780 {lab=SEL}
C {lab_pin.sym} 1990 780 0 1 {name=l59 sig_type=std_logic lab=SEL}
N 1950 800 1990 800 {lab=SELB}
C {lab_pin.sym} 1990 800 0 1 {name=l60 sig_type=std_logic lab=SELB}
C {ipin.sym} 100 -520 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {iopin.sym} 100 -480 0 0 {name=p2 lab=VDDL sim_pinnumber=2}
C {iopin.sym} 100 -440 0 0 {name=p3 lab=VSSL sim_pinnumber=3}
C {iopin.sym} 100 -400 0 0 {name=p4 lab=VDDH sim_pinnumber=4}
C {iopin.sym} 100 -360 0 0 {name=p5 lab=VSSH sim_pinnumber=5}
C {ipin.sym} 100 -320 0 0 {name=p6 lab=HSG sim_pinnumber=6}
C {opin.sym} 100 -280 0 0 {name=p7 lab=VOUT sim_pinnumber=7}
