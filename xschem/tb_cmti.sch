v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_cmti} 60 -200 0 0 0.5 0.5 {}
T {VSSH slews 5 V at slew V/ns, starting 12 ns into each run, and VDDH follows it by vfloat. Every history is
its own run from an operating point in the state under test (S1: VOUT high, S0: VOUT low), so a diode that
has not fired is at rest. HSG - VSSH sits at the plateau through the slews that the switch makes (turn-on with
VOUT high, turn-off with VOUT low), and otherwise follows the commanded state 10 ns late with vfloat / 5 ns edges.
The control section sets the case parameters of each history, and each run is written to cmti_NAME.raw.} 60 -160 0 0 0.25 0.25 {}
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
C {vsource.sym} 420 110 0 0 {name=Vinput value="pwl(0 \{vin_from\} \{vin_first\} \{vin_from\} \{vin_first+1e-10\} \{vin_mid\} \{vin_second\} \{vin_mid\} \{vin_second+1e-10\} \{vin_to\})" savecurrent=false}
C {lab_pin.sym} 420 40 0 0 {name=l4 sig_type=std_logic lab=VIN}
C {vsource.sym} 580 110 0 0 {name=Vswitch value="pwl(0 \{vssh_from\} \{slew_start\} \{vssh_from\} \{slew_start+slew_time\} \{vssh_to\})" savecurrent=false}
C {gnd.sym} 580 180 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 580 40 0 0 {name=l6 sig_type=std_logic lab=VSSH}
C {vsource.sym} 740 110 0 0 {name=Vfloat value=\{vfloat\} savecurrent=false}
C {lab_pin.sym} 740 180 0 0 {name=l7 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 740 40 0 0 {name=l8 sig_type=std_logic lab=VDDH}
C {vsource.sym} 900 110 0 0 {name=Vgate value="pwl(0 \{gate_rest\} \{gate_first\} \{gate_rest\} \{gate_second\} \{gate_mid\} \{slew_start+12e-9\} \{gate_end\})" savecurrent=false}
C {lab_pin.sym} 900 180 0 0 {name=l9 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 900 40 0 0 {name=l10 sig_type=std_logic lab=HSG}
C {capa.sym} 1060 110 0 0 {name=Cload m=1 value=1f}
C {lab_pin.sym} 1060 180 0 0 {name=l11 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 1060 40 0 0 {name=l12 sig_type=std_logic lab=VOUT}
C {code_shown.sym} 60 340 0 0 {name=shifter only_toplevel=false value=".param vdd=1.8 vfloat=5 slew=50 plateau=1.5 hsg_rise=1 wire=0
x1 VIN VDDL VSSL VDDH VSSH HSG VOUT mux_level_shifter

* ONE HISTORY
* only = k runs history k of the control section alone, so that the histories of a slow extraction can
* run apart (the rc stand-in). 0 runs them all.
.param only=0
.csparam only=\{only\}

* STEP CEILING
* 100 ps keeps CI within its time. doc/ci_time.rst compares it with the 50 ps full form.
.param ceiling=100p
.csparam ceiling=\{ceiling\}

* INTERFACE WIRES
* The schematic has no wires, so a study can put wire fF from each pulldown drain to the substrate.
* The rows run with none.
Cset_wire x1.ds VSSL \{wire*1e-15\}
Creset_wire x1.dr VSSL \{wire*1e-15\}

* HISTORY
* The control section sets these before each run. state 1 is S1. follow, held, late and released
* pick how HSG moves, exactly one of them 1.
.param state=1 rising=1 pulse=0 edge=0 follow=0 held=1 late=0 released=0
.param slew_start=12e-9 slew_time=\{5/slew*1e-9\}
.param vssh_from=\{5*(1-rising)\} vssh_to=\{5*rising\}

* VIN: a pulse to the other state 8 to 3 ns before the slew, or one edge 5 ns after it
.param vin_from=\{state*vdd\} vin_other=\{(1-state)*vdd\}
.param vin_mid=\{vin_from+(pulse+edge)*(vin_other-vin_from)\} vin_to=\{vin_from+edge*(vin_other-vin_from)\}
.param vin_first=\{slew_start-8e-9+edge*(slew_time+13e-9)\} vin_second=\{vin_first+5e-9\}

* HSG - VSSH: the delayed state, the plateau, a ramp to the plateau that ends as the slew starts,
* or a fall from vfloat that ends 3 ns before it
.param rail=\{state*vfloat\} other=\{(1-state)*vfloat\}
.param gate_rest=\{follow*rail+held*plateau+released*vfloat\}
.param gate_mid=\{follow*(rail+pulse*(other-rail))+(held+late)*plateau\}
.param gate_end=\{follow*rail+(held+late)*plateau\}
.param gate_first=\{slew_start+(follow+held)*2e-9-late*plateau/hsg_rise*1e-9-released*8e-9\}
.param gate_second=\{slew_start+(follow+held)*7e-9-released*3e-9\}

* FORWARD-BIASED DRAINS
* The devices of a layout's netlist cannot be named, so a copy of each PMOS diode (W 4 um, L 0.5 um, four
* fingers, the kit's drain area for that size) has its source and body on ground and its drain and gate
* driven to the diode's drain-to-VDDH voltage, and the copy's drain junction current is read instead.
Bset_junction set_drain 0 V=v(x1.ds)-v(vddh)
xset_junction set_drain set_drain 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=4 ad=0.58 pd=5.16 as=0.87 ps=7.74
Breset_junction reset_drain 0 V=v(x1.dr)-v(vddh)
xreset_junction reset_drain reset_drain 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=4 ad=0.58 pd=5.16 as=0.87 ps=7.74

* VX and VY are held in the state during the operating point, without uic. Nodesets alone let the
* extracted block settle on the latch's balance point at fs_cold.
.ic v(x1.vx)=\{vssh_from+(1-state)*vfloat\} v(x1.vy)=\{vssh_from+state*vfloat\}
.options method=gear"}
C {code_shown.sym} 1300 -160 0 0 {name=measure only_toplevel=false value=".control
* HISTORIES
* Columns run from 1, as $names does, so the first entry of each vector is unused.
* gates: 0 follows the delayed state, 1 held at the plateau, 2 late ramp to the plateau, 3 released.
set names = ( high_rise_rest high_rise_after high_fall_rest high_fall_after low_rise_rest low_rise_after low_rise_window low_fall_rest low_fall_after select_late_rest select_late_after rise_after_slew fall_after_slew )
compose states values 0 1 1 1 1 0 0 0 0 0 1 1 0 1
compose risings values 0 1 1 0 0 1 1 1 0 0 1 1 0 0
compose pulses values 0 0 1 0 1 0 1 0 0 1 0 1 0 0
compose edges values 0 0 0 0 0 0 0 0 0 0 0 0 1 1
compose gates values 0 1 1 0 0 0 0 3 1 1 2 2 1 0
compose idles values 0 1 0 1 0 1 0 1 1 0 1 0 1 1

* Each result starts failed, so that a history whose measure cannot run leaves it so.
let results = vector(14) - 1000
let excursion = vector(1) - 1000
let forward_charge = vector(1) - 1
let stop = 33e-9

if (only lt 0) + (only gt 13) + (only ne floor(only))
  echo cmti bench: only = $&only names no history
  quit 1
end
if (ceiling lt 5e-12) + (ceiling gt 1e-9)
  echo cmti bench: a step ceiling of $&ceiling s is outside 5 ps to 1 ns
  quit 1
end

foreach case 1 2 3 4 5 6 7 8 9 10 11 12 13
  if (only gt 0) * (only ne $case)
    continue
  end
  let state = states[$case]
  let rising = risings[$case]
  let pulse = pulses[$case]
  let edge = edges[$case]
  let follow = gates[$case] eq 0
  let held = gates[$case] eq 1
  let late = gates[$case] eq 2
  let released = gates[$case] eq 3
  alterparam state = $&state
  alterparam rising = $&rising
  alterparam pulse = $&pulse
  alterparam edge = $&edge
  alterparam follow = $&follow
  alterparam held = $&held
  alterparam late = $&late
  alterparam released = $&released
  reset
  save all @m.xset_junction.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xreset_junction.msky130_fd_pr__pfet_g5v0d10v5[ibd]
  tran 50p 33n 0 $&ceiling

  let output = v(vout) - v(vssh)
  let swing = v(vddh)[0] - v(vssh)[0]
  let half = swing/2
  let moved = abs(v(vssh) - v(vssh)[0])
  let slew_begin = -1
  let slew_end = -1
  meas tran slew_begin when moved=0.005 rise=1
  meas tran slew_end when moved=4.995 rise=1
  let window_end = slew_end + 20e-9
  if (slew_begin lt 0) + (slew_end lt 0) + (window_end gt stop)
    echo cmti bench: the slew of $names[$case] does not fit the run
    quit 1
  end

  * START IN THE STATE UNDER TEST
  let settled = output[0]
  let wrong = 1
  if state eq 1
    let wrong = settled lt 0.9*swing
  else
    let wrong = settled gt 0.1*swing
  end
  if wrong
    echo cmti bench: $names[$case] does not start in its state
    quit 1
  end

  * THE PULSE FLIPPED VOUT
  * A VOUT that is not back in its state when the slew begins is an upset, and its margin reads negative.
  if pulse eq 1
    let unfollowed = 1
    if state eq 1
      meas tran dip min output from=3n to=$&slew_begin
      let unfollowed = dip gt half
    else
      meas tran peak max output from=3n to=$&slew_begin
      let unfollowed = peak lt half
    end
    if unfollowed
      echo cmti bench: VOUT did not follow the VIN pulse before $names[$case]
      quit 1
    end
    meas tran back find output at=$&slew_begin
    let behind = (state eq 1) * (back lt half) + (state eq 0) * (back gt half)
    if behind
      echo $names[$case]: VOUT is not back in its state when the slew begins
    end
  end

  * DIODES AT REST
  * An idle history is checked where it starts to move: the slew, or the HSG edge 8 ns before it.
  let quiet = idles[$case]
  if quiet eq 1
    let checked = slew_begin
    if late + released
      let checked = slew_begin - 8e-9
    end
    let set_diode = v(vddh) - v(x1.ds)
    let reset_diode = v(vddh) - v(x1.dr)
    let set_copy = v(x1.ns) - v(vssh)
    let reset_copy = v(x1.nr) - v(vssh)
    let set_then = -1
    let reset_then = -1
    let set_copy_then = -1
    let reset_copy_then = -1
    meas tran set_then find set_diode at=$&checked
    meas tran reset_then find reset_diode at=$&checked
    meas tran set_copy_then find set_copy at=$&checked
    meas tran reset_copy_then find reset_copy at=$&checked
    let set_rest = set_diode[0]
    let reset_rest = reset_diode[0]
    let set_copy_rest = set_copy[0]
    let reset_copy_rest = reset_copy[0]
    echo $names[$case]: diode Vsg $&set_then (set) and $&reset_then V (reset), at rest $&set_rest and $&reset_rest V
    echo $names[$case]: NMOS diode Vgs $&set_copy_then (set) and $&reset_copy_then V (reset), at rest $&set_copy_rest and $&reset_copy_rest V
    let drift = 4
    let drift = (abs(set_then - set_rest) gt 0.02) + (abs(reset_then - reset_rest) gt 0.02) + (abs(set_copy_then - set_copy_rest) gt 0.02) + (abs(reset_copy_then - reset_copy_rest) gt 0.02)
    if drift
      echo cmti bench: a diode of $names[$case] is more than 20 mV off its operating point at the start
      quit 1
    end
  end

  * MARGIN OR DELAY
  if edge eq 1
    let input_half = (v(vddl)[0] - v(vssl)[0])/2
    let input_edge = -1
    let output_edge = -1
    meas tran input_edge when v(vin)=$&input_half cross=1 from=$&slew_end
    meas tran output_edge when output=$&half cross=1 from=$&input_edge
    if input_edge lt 0
      echo cmti bench: the input edge of $names[$case] was not found
      quit 1
    end
    * An output that never follows is given the rest of the run, at least 15 ns, as its delay.
    if output_edge lt 0
      echo $names[$case]: VOUT did not follow the input edge within the run
      let output_edge = stop
    end
    let above = v(x1.ds) - v(vddh)
    meas tran set_above find above at=$&input_edge
    let above = v(x1.dr) - v(vddh)
    meas tran reset_above find above at=$&input_edge
    echo $names[$case]: pulldown drains $&set_above (set) and $&reset_above V (reset) above VDDH at the input edge
    let results[$case] = 1e9*(output_edge - input_edge)
  else
    if state eq 1
      meas tran lowest min output from=$&slew_begin to=$&window_end
      let results[$case] = lowest - half
    else
      meas tran highest max output from=$&slew_begin to=$&window_end
      let results[$case] = half - highest
    end
    let select_then = -1000
    let select = v(x1.sel) - v(vssh)
    meas tran select_then find select at=$&slew_begin
    if select_then lt -999
      echo cmti bench: SEL of $names[$case] could not be read
      quit 1
    end
    echo $names[$case]: SEL - VSSH $&select_then V at the slew
  end

  * PULLDOWN DRAINS ABOVE VDDH
  let above = v(x1.ds) - v(vddh)
  meas tran set_peak max above
  let above = v(x1.dr) - v(vddh)
  meas tran reset_peak max above
  if set_peak gt excursion
    let excursion[0] = set_peak
  end
  if reset_peak gt excursion
    let excursion[0] = reset_peak
  end
  let forward = @m.xset_junction.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xreset_junction.msky130_fd_pr__pfet_g5v0d10v5[ibd]
  meas tran charge integ forward from=$&slew_begin to=$&window_end
  if charge gt forward_charge
    let forward_charge[0] = charge
  end
  if edge eq 0
    let here = results[$case]
    echo margin_$names[$case]_v = $&here
  end
  write cmti_$names[$case].raw
end

* ONE HISTORY'S FIGURES
* Its margin is printed above, and a delay history's delay here, with the history's own largest pulldown
* drain above VDDH. The figures that join several histories are left out.
if only gt 0
  let here = results[only]
  let edge = edges[only]
  if (here lt -999) + (excursion lt -999)
    echo cmti bench: $names[$&only] was not measured
    quit 1
  end
  if edge eq 1
    echo delay_$names[$&only]_ns = $&here
  end
  echo excursion_$names[$&only]_v = $&excursion
  quit 0
end

* FIGURES
let unmeasured = 0
foreach case 1 2 3 4 5 6 7 8 9 10 11 12 13
  let here = results[$case]
  let unmeasured = unmeasured + (here lt -999)
end
if unmeasured + (excursion lt -999) + (forward_charge lt -0.5)
  echo cmti bench: $&unmeasured histories were not measured
  quit 1
end

let margin_high_rise_v = results[1]
if results[2] lt margin_high_rise_v
  let margin_high_rise_v = results[2]
end
let margin_high_fall_v = results[3]
if results[4] lt margin_high_fall_v
  let margin_high_fall_v = results[4]
end
let margin_low_rise_v = results[5]
if results[6] lt margin_low_rise_v
  let margin_low_rise_v = results[6]
end
if results[7] lt margin_low_rise_v
  let margin_low_rise_v = results[7]
end
let margin_low_fall_v = results[8]
if results[9] lt margin_low_fall_v
  let margin_low_fall_v = results[9]
end
let margin_low_rise_both_fired_v = results[6]
let margin_high_rise_select_late_v = results[10]
if results[11] lt margin_high_rise_select_late_v
  let margin_high_rise_select_late_v = results[11]
end
let delay_rise_after_slew_ns = results[12]
let delay_fall_after_slew_ns = results[13]
let interface_excursion_v = excursion
let forward_charge_fc = 1e15*forward_charge

echo margin_high_rise_v = $&margin_high_rise_v
echo margin_high_fall_v = $&margin_high_fall_v
echo margin_low_rise_v = $&margin_low_rise_v
echo margin_low_fall_v = $&margin_low_fall_v
echo margin_low_rise_both_fired_v = $&margin_low_rise_both_fired_v
echo margin_high_rise_select_late_v = $&margin_high_rise_select_late_v
echo delay_rise_after_slew_ns = $&delay_rise_after_slew_ns
echo delay_fall_after_slew_ns = $&delay_fall_after_slew_ns
echo interface_excursion_v = $&interface_excursion_v
echo forward_charge_fc = $&forward_charge_fc
.endc"}
