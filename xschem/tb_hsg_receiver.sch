v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_hsg_receiver} 60 -120 0 0 0.5 0.5 {}
T {HSG - VSSH rises from 0 to vfloat in 2 ms and falls back in 2 ms, then goes to the 1.5 V
plateau and back at 1 V/ns. The thresholds are read on the slow ramps, the delays and the
plateau current on the fast edges. Cselect and Cselectb stand for the MUX gates.} 60 -80 0 0 0.25 0.25 {}
N 100 180 260 180 {lab=VSSH}
N 260 180 420 180 {lab=VSSH}
N 420 180 580 180 {lab=VSSH}
N 580 180 740 180 {lab=VSSH}
N 260 140 260 180 {lab=VSSH}
N 420 140 420 180 {lab=VSSH}
N 580 140 580 180 {lab=VSSH}
N 740 140 740 180 {lab=VSSH}
N 100 240 100 270 {lab=GND}
N 260 40 260 80 {lab=VDDH}
N 740 40 740 80 {lab=HSG}
N 420 40 420 80 {lab=SEL}
N 580 40 580 80 {lab=SELB}
C {vsource.sym} 100 210 0 0 {name=Vswitch value=0 savecurrent=false}
C {gnd.sym} 100 270 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 100 180 0 0 {name=l2 sig_type=std_logic lab=VSSH}
C {vsource.sym} 260 110 0 0 {name=Vsupply value=\{vfloat\} savecurrent=false}
C {lab_pin.sym} 260 40 0 0 {name=l3 sig_type=std_logic lab=VDDH}
C {vsource.sym} 740 110 0 0 {name=Vgate value="pwl(0 0 10u 0 2010u \{vfloat\} 2020u \{vfloat\} 4020u 0 4030u 0 4030.0015u 1.5 4040u 1.5 4040.0015u 0 4050u 0)" savecurrent=false}
C {lab_pin.sym} 740 40 0 0 {name=l4 sig_type=std_logic lab=HSG}
C {capa.sym} 420 110 0 0 {name=Cselect m=1 value=20f}
C {lab_pin.sym} 420 40 0 0 {name=l5 sig_type=std_logic lab=SEL}
C {capa.sym} 580 110 0 0 {name=Cselectb m=1 value=20f}
C {lab_pin.sym} 580 40 0 0 {name=l6 sig_type=std_logic lab=SELB}
C {code_shown.sym} 60 340 0 0 {name=receiver only_toplevel=false value=".param vfloat=5
x1 HSG SEL SELB VDDH VSSH hsg_receiver"}
C {code_shown.sym} 60 460 0 0 {name=measure only_toplevel=false value=".control
* A 500 ns ceiling moved no threshold by more than 0.6 mV against 100 ns, at a quarter of the time.
tran 0.1n 4050u 0 500n

let gate = v(hsg) - v(vssh)
let select = v(sel) - v(vssh)
let select_bar = v(selb) - v(vssh)
let swing = v(vddh)[0] - v(vssh)[0]
let half = swing/2
let high = 0.9*swing
let low = 0.1*swing

* A measure that finds no crossing leaves its start value of -1.
let rise_threshold_v = -1
let fall_threshold_v = -1
let select_up = -1
let select_bar_down = -1
let select_down = -1
let select_bar_up = -1

* THRESHOLDS ON THE TRIANGLE
meas tran rise_threshold_v find gate when select=$&half rise=1 from=10u to=2020u
meas tran fall_threshold_v find gate when select=$&half fall=1 from=2020u to=4030u

* DELAYS FROM THE THRESHOLD TO 90 % OF THE SWING
meas tran select_up trig gate val=$&rise_threshold_v rise=1 td=4029u targ select val=$&high rise=1 td=4029u
meas tran select_bar_down trig gate val=$&rise_threshold_v rise=1 td=4029u targ select_bar val=$&low fall=1 td=4029u
meas tran select_down trig gate val=$&fall_threshold_v fall=1 td=4039u targ select val=$&low fall=1 td=4039u
meas tran select_bar_up trig gate val=$&fall_threshold_v fall=1 td=4039u targ select_bar val=$&high rise=1 td=4039u

* CURRENT AT THE PLATEAU
meas tran supply_current avg i(vsupply) from=4035u to=4040u

let missing = (rise_threshold_v lt 0) + (fall_threshold_v lt 0) + (select_up lt 0) + (select_bar_down lt 0) + (select_down lt 0) + (select_bar_up lt 0)
if missing gt 0
  echo hsg bench: $&missing measures found no crossing
  quit 1
end

let hysteresis_v = rise_threshold_v - fall_threshold_v
let delay_rise_ns = 1e9*select_up
if select_bar_down gt select_up
  let delay_rise_ns = 1e9*select_bar_down
end
let delay_fall_ns = 1e9*select_down
if select_bar_up gt select_down
  let delay_fall_ns = 1e9*select_bar_up
end
let static_current_na = -1e9*supply_current
echo hysteresis_v = $&hysteresis_v
echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo static_current_na = $&static_current_na
.endc"}
