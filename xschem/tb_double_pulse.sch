v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_double_pulse} 60 -160 0 0 0.5 0.5 {}
T {VIN makes a runt of width ns (at half vdd) away from its rest level, returns, and after gap ns moves
to the other level for good, with 40 ps edges. A high runt starts from the low state and a low runt from
the high state. HSG - VSSH is held at VSSH or VDDH throughout. VSSH is parked at vssh, VDDH sits vfloat
above it and VOUT drives 1 fF. Every runt and gap is run for both polarities at both HSG levels.} 60 -120 0 0 0.25 0.25 {}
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
C {vsource.sym} 420 110 0 0 {name=Vinput value="pwl(0 \{vdd*(1-high)\} \{5n-20p\} \{vdd*(1-high)\} \{5n+20p\} \{vdd*high\} \{5n+width*1n-20p\} \{vdd*high\} \{5n+width*1n+20p\} \{vdd*(1-high)\} \{5n+(width+gap)*1n-20p\} \{vdd*(1-high)\} \{5n+(width+gap)*1n+20p\} \{vdd*high\})" savecurrent=false}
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
.param high=1 hsg=0 width=0.2 gap=1
x1 VIN VDDL VSSL VDDH VSSH HSG VOUT mux_level_shifter
* Start in the state before the runt; the latch has no power-up state of its own.
.ic v(x1.vx)=\{vssh+vfloat*high\} v(x1.vy)=\{vssh+vfloat*(1-high)\}
.options method=gear

* ONE CASE
* only = k runs the k-th case of the control section's loops alone (1 to 36, in loop order), so that the
* cases of a slow extraction can run apart (the rc stand-in). 0 runs them all.
.param only=0
.csparam only=\{only\}

* STEP CEILING
* The bench steps at most 50 ps. A slow extraction may run a short form with a higher ceiling (the rc stand-in).
.param ceiling=50p
.csparam ceiling=\{ceiling\}"}
C {code_shown.sym} 60 560 0 0 {name=measure only_toplevel=false value=".control
* The runts pass a first pulse too short to flip the latch and then a full second pulse at the slow corners, so
* the final edge meets a redundant pulse's decaying diodes (doc/mux_level_shifter.rst).
let settle_ns = -1
let settle_high_runt_ns = -1
let settle_low_runt_ns = -1
if (only lt 0) + (only gt 36) + (only ne floor(only))
  echo double pulse bench: only = $&only names no case
  quit 1
end
if (ceiling lt 5e-12) + (ceiling gt 1e-9)
  echo double pulse bench: a step ceiling of $&ceiling s is outside 5 ps to 1 ns
  quit 1
end
let case = 0
foreach high 1 0
  foreach hsg 1 0
    foreach width 0.15 0.2 0.25
      foreach gap 0.6 1 1.5
        let case = case + 1
        if (only eq 0) + (only eq case)
          alterparam high = $high
          alterparam hsg = $hsg
          alterparam width = $width
          alterparam gap = $gap
          reset
          * The last edge comes by 6.75 ns, so 20 ns watches VOUT for 10 ns past the row's 2.5 ns.
          tran 5p 20n 0 $&ceiling
          let output = v(vout) - v(vssh)
          let span = v(vddh)[0] - v(vssh)[0]
          let input_half = (v(vddl)[0] - v(vssl)[0])/2

          * LAST EDGE OF VIN
          let edge = -1
          meas tran edge when v(vin)=$&input_half cross=3
          if edge lt 0
            echo double pulse bench: VIN has no third edge, runt $width gap $gap
            quit 1
          end

          * VOUT'S STATE BANDS: within 10 % of the rail before the runt and after the last edge
          let start = 0.1*span
          let level = 0.9*span
          if $high eq 0
            let start = 0.9*span
            let level = 0.1*span
          end
          * A find that cannot run keeps its start value and fails the run.
          let before = -1e9
          let final = -1e9
          meas tran before find output at=4.9n
          meas tran final find output at=19.9n
          if (before lt -1e8) or (final lt -1e8)
            echo double pulse bench: VOUT could not be read, runt $width gap $gap
            quit 1
          end
          let stale = (before gt start)
          if $high eq 0
            let stale = (before lt start)
          end
          if stale
            echo double pulse bench: VOUT was not in its state before the runt, runt $width gap $gap
            quit 1
          end

          * SETTLE TIME after the last edge, past the limit when VOUT ends outside the band
          let away = (final lt level)
          if $high eq 0
            let away = (final gt level)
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
          echo runt high $high hsg $hsg width $width gap $gap settle $&settle
          if settle gt settle_ns
            let settle_ns = settle
          end
          if $high eq 1
            if settle gt settle_high_runt_ns
              let settle_high_runt_ns = settle
            end
          else
            if settle gt settle_low_runt_ns
              let settle_low_runt_ns = settle
            end
          end
        end
      end
    end
  end
end

* ONE CASE'S FIGURES: the settle time and its polarity's
if only gt 0
  if settle_ns lt 0
    echo double pulse bench: case $&only was not run
    quit 1
  end
  echo settle_ns = $&settle_ns
  if settle_high_runt_ns ge 0
    echo settle_high_runt_ns = $&settle_high_runt_ns
  else
    echo settle_low_runt_ns = $&settle_low_runt_ns
  end
  quit 0
end
echo settle_ns = $&settle_ns
echo settle_high_runt_ns = $&settle_high_runt_ns
echo settle_low_runt_ns = $&settle_low_runt_ns
.endc"}
