v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_flip} 60 -160 0 0 0.5 0.5 {}
T {The floating domain and pulldowns of mux_level_shifter, wired as in the block, with the pulldown gates
driven by ideal pulses of {width} ns at VDDL: GS at 5 ns, GR at 45 ns. HSG sits at VDDH, so the set edge
starts from S0 with the reset pair enabled and the reset edge from S1 with the set pair enabled, and
neither gets the extra drive. GS sets S1 again at 65 ns. At 90 ns GR rises for {width} ns, cut short at {gap} ns, and GS rises {gap} ns
after GR for {width} ns, as the generator does for a low VIN pulse of {gap} ns. VSSH is parked at vssh. A sizing bench with no rows of its own.} 60 -120 0 0 0.25 0.25 {}
N 100 180 260 180 {lab=VSSL}
N 260 140 260 180 {lab=VSSL}
N 420 140 420 180 {lab=VSSL}
N 260 180 420 180 {lab=VSSL}
N 100 240 100 270 {lab=GND}
N 260 40 260 80 {lab=GS}
N 420 40 420 80 {lab=GR}
N 580 140 580 180 {lab=GND}
N 580 40 580 80 {lab=VSSH}
N 740 140 740 180 {lab=VSSH}
N 740 40 740 80 {lab=VDDH}
N 900 140 900 180 {lab=VSSH}
N 900 40 900 80 {lab=VOUT}
N 1060 140 1060 180 {lab=VSSL}
N 1060 40 1060 80 {lab=VDDL}
C {vsource.sym} 100 210 0 0 {name=Vground value=0 savecurrent=false}
C {gnd.sym} 100 270 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 100 180 0 0 {name=l2 sig_type=std_logic lab=VSSL}
C {vsource.sym} 260 110 0 0 {name=Vset value="pwl(0 0 4.95n 0 5.05n \{vdd\} \{(4.95+width)*1e-9\} \{vdd\} \{(5.05+width)*1e-9\} 0 64.95n 0 65.05n \{vdd\} \{(64.95+width)*1e-9\} \{vdd\} \{(65.05+width)*1e-9\} 0 \{(89.95+gap)*1e-9\} 0 \{(90.05+gap)*1e-9\} \{vdd\} \{(89.95+gap+width)*1e-9\} \{vdd\} \{(90.05+gap+width)*1e-9\} 0)" savecurrent=false}
C {lab_pin.sym} 260 40 0 0 {name=l3 sig_type=std_logic lab=GS}
C {vsource.sym} 420 110 0 0 {name=Vreset value="pwl(0 0 44.95n 0 45.05n \{vdd\} \{(44.95+width)*1e-9\} \{vdd\} \{(45.05+width)*1e-9\} 0 89.95n 0 90.05n \{vdd\} \{(89.95+min(gap,width))*1e-9\} \{vdd\} \{(90.05+min(gap,width))*1e-9\} 0)" savecurrent=false}
C {lab_pin.sym} 420 40 0 0 {name=l4 sig_type=std_logic lab=GR}
C {vsource.sym} 580 110 0 0 {name=Vswitch value=\{vssh\} savecurrent=false}
C {gnd.sym} 580 180 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 580 40 0 0 {name=l6 sig_type=std_logic lab=VSSH}
C {vsource.sym} 740 110 0 0 {name=Vfloat value=\{vfloat\} savecurrent=false}
C {lab_pin.sym} 740 180 0 0 {name=l7 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 740 40 0 0 {name=l8 sig_type=std_logic lab=VDDH}
C {capa.sym} 900 110 0 0 {name=Cload m=1 value=1f}
C {lab_pin.sym} 900 180 0 0 {name=l9 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 900 40 0 0 {name=l10 sig_type=std_logic lab=VOUT}
C {vsource.sym} 1060 110 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1060 180 0 0 {name=l11 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 1060 40 0 0 {name=l12 sig_type=std_logic lab=VDDL}
C {code_shown.sym} 60 340 0 0 {name=floating only_toplevel=false value=".param vdd=1.8 vfloat=5 vssh=0 width=0.3 gap=0.5
xpulldown GS GR DS DR VSSL pulldown_pair
xset_pmos DS VY VY NS P5 VDDH pmos_mirror_group
xreset_pmos DR VX VX NR P10 VDDH pmos_mirror_group
xset_nmos NS VX VX NR VY N5 VSSH VDDH nmos_mirror_group
xreset_nmos NR VY VY NS VX N10 VSSH VDDH nmos_mirror_group
xlatch VX VY VDDH VSSH latch_pair
xbuffer VX VY VOUT VDDH VSSH output_buffer
xmux VX VY SEL SELB VA VB P5 N5 P10 N10 VDDH VSSH mux_pair
xreceiver VDDH SEL SELB VDDH VSSH hsg_receiver
.ic v(vx)=\{vssh+vfloat\} v(vy)=\{vssh\}
.options method=gear"}
C {code_shown.sym} 60 560 0 0 {name=measure only_toplevel=false value=".control
tran 5p 110n

let output = v(vout) - v(vssh)
let half = (v(vddh)[0] - v(vssh)[0])/2
let gate_half = (v(vddl)[0] - v(vssl)[0])/2

* A measure that finds no crossing leaves its start value of -1.
let set_edge = -1
let reset_edge = -1
let set_out = -1
let reset_out = -1
meas tran set_edge when v(gs)=$&gate_half rise=1
meas tran reset_edge when v(gr)=$&gate_half rise=1
meas tran set_out when output=$&half rise=1 from=5n to=45n
meas tran reset_out when output=$&half fall=1 from=45n to=85n
let missing = (set_edge lt 0) + (reset_edge lt 0) + (set_out lt 0) + (reset_out lt 0)
if missing gt 0
  echo flip bench: $&missing measures found no crossing
  quit 1
end

let delay_set_ns = 1e9*(set_out - set_edge)
let delay_reset_ns = 1e9*(reset_out - reset_edge)
echo delay_set_ns = $&delay_set_ns
echo delay_reset_ns = $&delay_reset_ns

* SET JUST AFTER A RESET, from GS to VOUT's last crossing, past the run when VOUT ends low
let after_edge = -1
let after_out = -1
let after_final = -1
meas tran after_edge when v(gs)=$&gate_half rise=3
meas tran after_out when output=$&half cross=LAST from=90n
meas tran after_final find output at=109.9n
if after_edge lt 0
  echo flip bench: GS has no edge after the close GR
  quit 1
end
let delay_set_after_reset_ns = 0
if after_out gt after_edge
  let delay_set_after_reset_ns = 1e9*(after_out - after_edge)
end
if after_final lt half
  let delay_set_after_reset_ns = 1e9*(110n - after_edge)
end
echo delay_set_after_reset_ns = $&delay_set_after_reset_ns
.endc"}
