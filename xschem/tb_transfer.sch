v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_transfer} 60 -160 0 0 0.5 0.5 {}
T {VIN rises at 5 ns from rest (A), falls at 45 ns (B), rises at 65 ns while SEL has not yet released (C)
and falls 5 ns later (D). HSG - VSSH follows the commanded state 10 ns late, as the gate driver would, with
vfloat / 5 ns edges. VSSH is parked at vssh, VDDH sits vfloat above it and VOUT drives 1 fF.
A set edge is boosted at A and unboosted at C, a reset edge unboosted at both B and D.} 60 -120 0 0 0.25 0.25 {}
N 100 180 260 180 {lab=VSSL}
N 260 140 260 180 {lab=VSSL}
N 420 140 420 180 {lab=VSSL}
N 260 180 420 180 {lab=VSSL}
N 100 240 100 270 {lab=GND}
N 260 40 260 80 {lab=VDDL}
N 420 40 420 80 {lab=VIN}
N 580 140 580 180 {lab=GND}
N 580 40 580 80 {lab=VSSH}
N 740 140 740 180 {lab=VSSH}
N 740 40 740 80 {lab=VDDH}
N 900 140 900 180 {lab=VSSH}
N 900 40 900 80 {lab=HSG}
N 1060 140 1060 180 {lab=VSSH}
N 1060 40 1060 80 {lab=VOUT}
C {vsource.sym} 100 210 0 0 {name=Vground value=0 savecurrent=false}
C {gnd.sym} 100 270 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 100 180 0 0 {name=l2 sig_type=std_logic lab=VSSL}
C {vsource.sym} 260 110 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 260 40 0 0 {name=l3 sig_type=std_logic lab=VDDL}
C {vsource.sym} 420 110 0 0 {name=Vinput value="pwl(0 0 4.95n 0 5.05n \{vdd\} 44.95n \{vdd\} 45.05n 0 64.95n 0 65.05n \{vdd\} 69.95n \{vdd\} 70.05n 0)" savecurrent=false}
C {lab_pin.sym} 420 40 0 0 {name=l4 sig_type=std_logic lab=VIN}
C {vsource.sym} 580 110 0 0 {name=Vswitch value=\{vssh\} savecurrent=false}
C {gnd.sym} 580 180 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 580 40 0 0 {name=l6 sig_type=std_logic lab=VSSH}
C {vsource.sym} 740 110 0 0 {name=Vfloat value=\{vfloat\} savecurrent=false}
C {lab_pin.sym} 740 180 0 0 {name=l7 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 740 40 0 0 {name=l8 sig_type=std_logic lab=VDDH}
C {vsource.sym} 900 110 0 0 {name=Vgate value="pwl(0 0 15n 0 20n \{vfloat\} 55n \{vfloat\} 60n 0 75n 0 80n \{vfloat\} 85n 0)" savecurrent=false}
C {lab_pin.sym} 900 180 0 0 {name=l9 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 900 40 0 0 {name=l10 sig_type=std_logic lab=HSG}
C {capa.sym} 1060 110 0 0 {name=Cload m=1 value=1f}
C {lab_pin.sym} 1060 180 0 0 {name=l11 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 1060 40 0 0 {name=l12 sig_type=std_logic lab=VOUT}
C {code_shown.sym} 60 340 0 0 {name=shifter only_toplevel=false value=".param vdd=1.8 vfloat=5 vssh=0
x1 VIN VDDL VSSL VDDH VSSH HSG VOUT mux_level_shifter
* Start in S0 with the select low; the latch has no power-up state of its own.
.ic v(x1.vx)=\{vssh+vfloat\} v(x1.vy)=\{vssh\}
* Trapezoidal steps stalled at the input breakpoints after the long idle stretches.
.options method=gear

* STEP CEILING
* 20 ps keeps every delay within 2 ps of a 5 ps ceiling at a third of the time. A slow extraction may
* run a short form with a higher ceiling (the rc stand-in).
.param ceiling=20p
.csparam ceiling=\{ceiling\}"}
C {code_shown.sym} 60 500 0 0 {name=measure only_toplevel=false value=".control
if (ceiling lt 5e-12) + (ceiling gt 1e-9)
  echo transfer bench: a step ceiling of $&ceiling s is outside 5 ps to 1 ns
  quit 1
end
tran 5p 100n 0 $&ceiling

let output = v(vout) - v(vssh)
let select = v(x1.sel) - v(vssh)
let half = (v(vddh)[0] - v(vssh)[0])/2
let input_half = (v(vddl)[0] - v(vssl)[0])/2

* A measure that finds no crossing leaves its start value of -1.
let in_a = -1
let in_b = -1
let in_c = -1
let in_d = -1
let out_a = -1
let out_b = -1
let out_c = -1
let out_d = -1

* EDGES
meas tran in_a when v(vin)=$&input_half rise=1
meas tran in_b when v(vin)=$&input_half fall=1
meas tran in_c when v(vin)=$&input_half rise=2
meas tran in_d when v(vin)=$&input_half fall=2
meas tran out_a when output=$&half rise=1 from=5n to=45n
meas tran out_b when output=$&half fall=1 from=45n to=65n
meas tran out_c when output=$&half rise=1 from=65n to=70n
meas tran out_d when output=$&half fall=1 from=70n to=100n

let missing = (in_a lt 0) + (in_b lt 0) + (in_c lt 0) + (in_d lt 0) + (out_a lt 0) + (out_b lt 0) + (out_c lt 0) + (out_d lt 0)
if missing gt 0
  echo transfer bench: $&missing measures found no crossing
  quit 1
end

* Each check starts failed, so that a let that cannot be evaluated leaves it failed.
* STATES BEFORE EACH EDGE
let stale = 4
meas tran output_a find output at=4.9n
meas tran output_b find output at=44.9n
meas tran output_c find output at=64.9n
meas tran output_d find output at=69.9n
let stale = (output_a gt half) + (output_b lt half) + (output_c gt half) + (output_d lt half)
if stale gt 0
  echo transfer bench: VOUT was in the wrong state before $&stale edges
  quit 1
end

* Each history needs the select where the timeline puts it: low at A, high at B, C and D.
let misplaced = 4
meas tran select_a find select at=5n
meas tran select_b find select at=45n
meas tran select_c find select at=65n
meas tran select_d find select at=70n
let misplaced = (select_a gt half) + (select_b lt half) + (select_c lt half) + (select_d lt half)
if misplaced gt 0
  echo transfer bench: SEL was not where the edge history needs it at $&misplaced edges
  quit 1
end

* ENERGY OVER A AND B
* ngspice counts a source's current into its + node, so the power a source delivers is minus V times I.
* A measure that cannot run leaves the start value of -1 J, which no run can deliver.
let delivered = -1
let power = -(v(vddl,vssl)*i(vsupply) + v(vddh,vssh)*i(vfloat) + v(vssh)*i(vswitch))
meas tran delivered integ power from=4n to=64n
if delivered lt -0.5
  echo transfer bench: the energy could not be measured
  quit 1
end

let delay_rise_isolated_ns = 1e9*(out_a - in_a)
let delay_rise_window_ns = 1e9*(out_c - in_c)
let delay_fall_isolated_ns = 1e9*(out_b - in_b)
let delay_fall_window_ns = 1e9*(out_d - in_d)
let delay_rise_ns = delay_rise_isolated_ns
if delay_rise_window_ns gt delay_rise_ns
  let delay_rise_ns = delay_rise_window_ns
end
let delay_fall_ns = delay_fall_isolated_ns
if delay_fall_window_ns gt delay_fall_ns
  let delay_fall_ns = delay_fall_window_ns
end
let energy_pj = 1e12*delivered/2
echo delay_rise_isolated_ns = $&delay_rise_isolated_ns
echo delay_rise_window_ns = $&delay_rise_window_ns
echo delay_fall_isolated_ns = $&delay_fall_isolated_ns
echo delay_fall_window_ns = $&delay_fall_window_ns
echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo energy_pj = $&energy_pj
.endc"}
