v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_pulse_generator} 60 -120 0 0 0.5 0.5 {}
T {VIN rises at 2 ns and falls at 12 ns, each edge 100 ps long. The real pulldowns load GS and GR,
and each drain is held at 5 V through 5 kOhm in place of its mirror diode.
Widths are read where GS and GR cross vdd / 2, delays from VIN to the gate at vdd / 2.} 60 -80 0 0 0.25 0.25 {}
N 100 180 260 180 {lab=VSSL}
N 260 180 420 180 {lab=VSSL}
N 420 180 580 180 {lab=VSSL}
N 260 140 260 180 {lab=VSSL}
N 420 140 420 180 {lab=VSSL}
N 580 140 580 180 {lab=VSSL}
N 100 240 100 270 {lab=GND}
N 260 40 260 80 {lab=VDDL}
N 420 40 420 80 {lab=VIN}
N 580 40 580 80 {lab=VMIRROR}
N 740 40 740 80 {lab=VMIRROR}
N 740 140 740 180 {lab=DS}
N 900 40 900 80 {lab=VMIRROR}
N 900 140 900 180 {lab=DR}
C {vsource.sym} 100 210 0 0 {name=Vground value=0 savecurrent=false}
C {gnd.sym} 100 270 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 100 180 0 0 {name=l2 sig_type=std_logic lab=VSSL}
C {vsource.sym} 260 110 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 260 40 0 0 {name=l3 sig_type=std_logic lab=VDDL}
C {vsource.sym} 420 110 0 0 {name=Vinput value="pwl(0 0 2n 0 2.1n \{vdd\} 12n \{vdd\} 12.1n 0)" savecurrent=false}
C {lab_pin.sym} 420 40 0 0 {name=l4 sig_type=std_logic lab=VIN}
C {vsource.sym} 580 110 0 0 {name=Vmirror value=5 savecurrent=false}
C {lab_pin.sym} 580 40 0 0 {name=l5 sig_type=std_logic lab=VMIRROR}
C {res.sym} 740 110 0 0 {name=Rset value=5k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 740 40 0 0 {name=l6 sig_type=std_logic lab=VMIRROR}
C {lab_pin.sym} 740 180 0 0 {name=l7 sig_type=std_logic lab=DS}
C {res.sym} 900 110 0 0 {name=Rreset value=5k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 900 40 0 0 {name=l8 sig_type=std_logic lab=VMIRROR}
C {lab_pin.sym} 900 180 0 0 {name=l9 sig_type=std_logic lab=DR}
C {code_shown.sym} 60 340 0 0 {name=generator only_toplevel=false value=".param vdd=1.8
x1 VIN GS GR VDDL VSSL pulse_generator
x2 GS GR DS DR VSSL pulldown_pair"}
C {code_shown.sym} 60 460 0 0 {name=measure only_toplevel=false value=".control
tran 1p 22n

let half = (v(vddl)[0] - v(vssl)[0])/2

* A measure that finds no crossing leaves its start value of -1.
let input_rise = -1
let input_fall = -1
let set_rise = -1
let set_fall = -1
let reset_rise = -1
let reset_fall = -1

* EDGES
meas tran input_rise when v(vin)=$&half rise=1
meas tran input_fall when v(vin)=$&half fall=1

* SET PULSE WHILE VIN IS HIGH, RESET PULSE AFTER IT FALLS
meas tran set_rise when v(gs)=$&half rise=1 from=2n to=12n
meas tran set_fall when v(gs)=$&half fall=1 from=2n to=12n
meas tran reset_rise when v(gr)=$&half rise=1 from=12n to=22n
meas tran reset_fall when v(gr)=$&half fall=1 from=12n to=22n

let missing = (input_rise lt 0) + (input_fall lt 0) + (set_rise lt 0) + (set_fall lt 0) + (reset_rise lt 0) + (reset_fall lt 0)
if missing gt 0
  echo pulse bench: $&missing measures found no crossing
  quit 1
end

* A gate that was already high when its window opened falls before it rises.
if (set_fall le set_rise) or (reset_fall le reset_rise)
  echo pulse bench: a gate was high before its edge
  quit 1
end

let set_width_ns = 1e9*(set_fall - set_rise)
let reset_width_ns = 1e9*(reset_fall - reset_rise)
let delay_set_ns = 1e9*(set_rise - input_rise)
let delay_reset_ns = 1e9*(reset_rise - input_fall)
echo set_width_ns = $&set_width_ns
echo reset_width_ns = $&reset_width_ns
echo delay_set_ns = $&delay_set_ns
echo delay_reset_ns = $&delay_reset_ns
.endc"}
