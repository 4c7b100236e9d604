v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_short_pulse} 60 -160 0 0 0.5 0.5 {}
T {VIN makes one pulse of width ns (at half vdd) from rest, high from the low state or low from the high state,
with 40 ps edges. HSG - VSSH is held at VSSH or VDDH throughout, as it would be for a pulse much shorter than
its own lag. VSSH is parked at vssh, VDDH sits vfloat above it and VOUT drives 1 fF.
Every width is run for both polarities at both HSG levels.} 60 -120 0 0 0.25 0.25 {}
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
C {vsource.sym} 420 110 0 0 {name=Vinput value="pwl(0 \{vdd*(1-high)\} \{5n-20p\} \{vdd*(1-high)\} \{5n+20p\} \{vdd*high\} \{5n+width*1n-20p\} \{vdd*high\} \{5n+width*1n+20p\} \{vdd*(1-high)\})" savecurrent=false}
C {lab_pin.sym} 420 40 0 0 {name=l4 sig_type=std_logic lab=VIN}
C {vsource.sym} 580 110 0 0 {name=Vswitch value=\{vssh\} savecurrent=false}
C {gnd.sym} 580 180 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 580 40 0 0 {name=l6 sig_type=std_logic lab=VSSH}
C {vsource.sym} 740 110 0 0 {name=Vfloat value=\{vfloat\} savecurrent=false}
C {lab_pin.sym} 740 180 0 0 {name=l7 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 740 40 0 0 {name=l8 sig_type=std_logic lab=VDDH}
C {vsource.sym} 900 110 0 0 {name=Vgate value=\{vfloat*hsg\} savecurrent=false}
C {lab_pin.sym} 900 180 0 0 {name=l9 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 900 40 0 0 {name=l10 sig_type=std_logic lab=HSG}
C {capa.sym} 1060 110 0 0 {name=Cload m=1 value=1f}
C {lab_pin.sym} 1060 180 0 0 {name=l11 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 1060 40 0 0 {name=l12 sig_type=std_logic lab=VOUT}
C {code_shown.sym} 60 340 0 0 {name=shifter only_toplevel=false value=".param vdd=1.8 vfloat=5 vssh=0
.param high=1 hsg=0 width=0.3
x1 VIN VDDL VSSL VDDH VSSH HSG VOUT mux_level_shifter
* Start in the state before the pulse; the latch has no power-up state of its own.
.ic v(x1.vx)=\{vssh+vfloat*high\} v(x1.vy)=\{vssh+vfloat*(1-high)\}
.options method=gear"}
C {code_shown.sym} 60 560 0 0 {name=measure only_toplevel=false value=".control
* The widths step 40 ps through the edge detectors' re-arm band (0.06 to 0.25 ns) and cover each corner's
* slowest widths in the full sweep (doc/mux_level_shifter.rst). The 50 ps ceiling moved no settle time by more
* than 20 ps against a 20 ps ceiling.
let settle_ns = -1
let settle_high_pulse_ns = -1
let settle_low_pulse_ns = -1
let excursion_v = -1
foreach high 1 0
  foreach hsg 1 0
    foreach width 0.06 0.1 0.14 0.18 0.22 0.3 0.5 0.7 0.9 1.2 1.5 2
      alterparam high = $high
      alterparam hsg = $hsg
      alterparam width = $width
      reset
      * The last edge comes by 7 ns, so 20 ns watches VOUT for 10 ns past the row's 2.5 ns.
      tran 5p 20n 0 50p
      let output = v(vout) - v(vssh)
      let span = v(vddh)[0] - v(vssh)[0]
      let input_half = (v(vddl)[0] - v(vssl)[0])/2

      * LAST EDGE OF VIN
      let edge = -1
      meas tran edge when v(vin)=$&input_half cross=2
      if edge lt 0
        echo short pulse bench: VIN has no second edge, width $width
        quit 1
      end

      * VOUT'S STATE BAND: within 10 % of the rail that VIN's final state stands for
      let level = 0.1*span
      if $high eq 0
        let level = 0.9*span
      end
      * A find that cannot run keeps its start value and fails the run.
      let before = -1e9
      let final = -1e9
      meas tran before find output at=4.9n
      meas tran final find output at=19.9n
      if (before lt -1e8) or (final lt -1e8)
        echo short pulse bench: VOUT could not be read, width $width
        quit 1
      end
      let stale = (before gt level)
      if $high eq 0
        let stale = (before lt level)
      end
      if stale
        echo short pulse bench: VOUT was not in its state before the pulse, width $width
        quit 1
      end

      * SETTLE TIME after the last edge, past the limit when VOUT ends outside the band
      let away = (final gt level)
      if $high eq 0
        let away = (final lt level)
      end
      let left = -1
      meas tran left when output=$&level cross=LAST from=4n
      let settle = 0
      if left gt edge
        let settle = 1e9*(left - edge)
      end
      if away
        let settle = 1e9*(20n - edge)
      end

      * DEEPEST EXCURSION toward the other rail
      let peak = -1
      let reach = -1
      if $high eq 1
        meas tran peak max output from=4n
        let reach = peak
      else
        meas tran peak min output from=4n
        let reach = span - peak
      end
      echo pulse high $high hsg $hsg width $width settle $&settle excursion $&reach
      if settle gt settle_ns
        let settle_ns = settle
      end
      if $high eq 1
        if settle gt settle_high_pulse_ns
          let settle_high_pulse_ns = settle
        end
      else
        if settle gt settle_low_pulse_ns
          let settle_low_pulse_ns = settle
        end
      end
      if reach gt excursion_v
        let excursion_v = reach
      end
    end
  end
end
echo settle_ns = $&settle_ns
echo settle_high_pulse_ns = $&settle_high_pulse_ns
echo settle_low_pulse_ns = $&settle_low_pulse_ns
echo excursion_v = $&excursion_v
.endc"}
