Pulse generator
===============

The cell ``pulse_generator`` turns each edge of the PWM input VIN into a short
pulse on the gate of one interface pulldown. A rising edge gives a set pulse
on GS, which turns on MS, and a falling edge gives a reset pulse on GR, which
turns on MR. Both gates swing from VSSL to VDDL. The cell sits in the low-side
domain and uses thin-oxide devices only (nfet_01v8 and pfet_01v8), with every
NMOS body on VSSL and every PMOS body on VDDL.

The rows are judged on the extracted netlist once the layout exists. Every
figure in this note is a schematic figure until the extracted ones replace it.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - meaning
   * - VIN
     - in
     - PWM input, 0 to VDDL
   * - GS
     - out
     - gate of the set pulldown MS
   * - GR
     - out
     - gate of the reset pulldown MR
   * - VDDL
     - supply
     - 1.8 V nominal (1.60 to 1.95 V)
   * - VSSL
     - supply
     - low-side ground, the substrate

Design
------

An input inverter (MP0/MN0) gives VINB. Eleven inverters (MP1/MN1 to
MP11/MN11) delay VINB to D1 ... D11, so the odd taps follow VIN and the even
taps follow VINB. Two NAND gates make the pulses:

- SETB = not (VIN and D10) goes low on the rising edge of VIN and returns
  once that edge has passed MN0/MP0 and ten chain stages.
- RESETB = not (VINB and D11) goes low when VINB rises and returns once that
  edge has passed eleven chain stages.

Two inverters (MPGS/MNGS and MPGR/MNGR) drive GS and GR from SETB and RESETB.
The edge gates are NAND gates rather than NOR gates because the driver
inverts, so the edge gate must give an active-low pulse. This also puts the
series stack in NMOS. In each NAND the input that arrives last (VIN or VINB)
drives the device next to the output, so the middle node of the stack is
already discharged when the pulse starts.

Both widths pass through eleven inverting stages, so the set and reset widths
agree within 1 % at every corner. The reset delay is longer than the set delay
by the input inverter, 18 to 40 ps. VIN drives only the input inverter and the
set NAND.

The width should shrink as the pulldown current grows, since their product
is the charge that a pulse delivers to the mirror. Every chain stage has a
long, narrow NMOS (0.42/0.44 um) and a short, wide PMOS (1.68/0.15 um), so the
falling edge of each stage takes most of its delay and the chain follows the
NMOS, as the pulldown does. Width times pulldown current stays between 0.275
and 0.314 pC over the seven corners, within 7 % of the mean. The extremes are
the skewed corners, fs_cold lowest and sf_hot highest. In early sizing runs
with five stages, a chain with L = 0.5 um on both device types spread by a
factor of 1.21, and one with the long PMOS instead by 1.35.

Sizes
~~~~~

Every NMOS finger is 0.42 um wide and every PMOS finger 0.84 um wide. W is the
total width. For the chain, k runs from 1 to 11 and D0 stands for VINB.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 10 10 10 10 10 10

   * - device
     - type
     - D
     - G
     - S
     - B
     - W (um)
     - L (um)
     - nf
   * - MP0
     - pfet_01v8
     - VINB
     - VIN
     - VDDL
     - VDDL
     - 3.36
     - 0.15
     - 4
   * - MN0
     - nfet_01v8
     - VINB
     - VIN
     - VSSL
     - VSSL
     - 0.84
     - 0.15
     - 2
   * - MP1 ... MP11
     - pfet_01v8
     - Dk
     - D(k-1)
     - VDDL
     - VDDL
     - 1.68
     - 0.15
     - 2
   * - MN1 ... MN11
     - nfet_01v8
     - Dk
     - D(k-1)
     - VSSL
     - VSSL
     - 0.42
     - 0.44
     - 1
   * - MPS1
     - pfet_01v8
     - SETB
     - VIN
     - VDDL
     - VDDL
     - 0.84
     - 0.15
     - 1
   * - MPS2
     - pfet_01v8
     - SETB
     - D10
     - VDDL
     - VDDL
     - 0.84
     - 0.15
     - 1
   * - MNS1
     - nfet_01v8
     - SETB
     - VIN
     - XS
     - VSSL
     - 0.84
     - 0.15
     - 2
   * - MNS2
     - nfet_01v8
     - XS
     - D10
     - VSSL
     - VSSL
     - 0.84
     - 0.15
     - 2
   * - MPR1
     - pfet_01v8
     - RESETB
     - VINB
     - VDDL
     - VDDL
     - 0.84
     - 0.15
     - 1
   * - MPR2
     - pfet_01v8
     - RESETB
     - D11
     - VDDL
     - VDDL
     - 0.84
     - 0.15
     - 1
   * - MNR1
     - nfet_01v8
     - RESETB
     - VINB
     - XR
     - VSSL
     - 0.84
     - 0.15
     - 2
   * - MNR2
     - nfet_01v8
     - XR
     - D11
     - VSSL
     - VSSL
     - 0.84
     - 0.15
     - 2
   * - MPGS
     - pfet_01v8
     - GS
     - SETB
     - VDDL
     - VDDL
     - 3.36
     - 0.15
     - 4
   * - MNGS
     - nfet_01v8
     - GS
     - SETB
     - VSSL
     - VSSL
     - 1.68
     - 0.15
     - 4
   * - MPGR
     - pfet_01v8
     - GR
     - RESETB
     - VDDL
     - VDDL
     - 3.36
     - 0.15
     - 4
   * - MNGR
     - nfet_01v8
     - GR
     - RESETB
     - VSSL
     - VSSL
     - 1.68
     - 0.15
     - 4

Pulse width windows
-------------------

A pulse delivers the charge Q = I w to the mirror, where I is the pulldown
current and w the width. The latch needs a least charge to flip, and the
energy per transition grows with Q, so each window is a charge window divided
by the pulldown current of its corner.

- The least charge comes from the delay budget. The mirror and latch flip,
  including a drain still above VDDH after a slew, gets 0.9 ns at the slow
  corner. We ask the pulse to last that long, which errs on the long side
  because the latch only has to pass its trip point before the pulse ends.
  At ss_hot the pulldown carries 0.297 mA, so Q_min = 0.267 pC at every
  corner.
- The most charge comes from the energy budget. The energy per transition is
  about (VDDH above ground + vfloat) Q, which is (5 V + 2 vfloat) Q with VSSH
  at 5 V. Spending the whole 5 pJ of the energy row on the pulse gives
  Q_max = 5 pJ / (5 V + 2 vfloat), which is 0.357 pC at 4.5 V, 0.333 pC at
  5.0 V and 0.3125 pC at 5.5 V.

The currents come from one pulldown (nfet_g5v0d10v5, W 4 um, L 0.5 um, two
fingers) at Vgs = vdd and Vds = 5 V. The tt figure agrees with the 0.51 mA of
the architecture. At ss_hot the architecture gives about 0.25 mA, which is the
current at Vds = 2.5 V (0.247 mA). We used the 5 V figure at every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 14 14 14

   * - corner
     - I (mA)
     - vfloat (V)
     - Q_max (pC)
     - min (ns)
     - max (ns)
   * - tt
     - 0.505
     - 5.0
     - 0.333
     - 0.53
     - 0.66
   * - ss_hot
     - 0.297
     - 4.5
     - 0.357
     - 0.90
     - 1.20
   * - ff_cold
     - 0.727
     - 5.5
     - 0.3125
     - 0.37
     - 0.43
   * - sf_hot
     - 0.400
     - 4.5
     - 0.357
     - 0.67
     - 0.89
   * - fs_cold
     - 0.576
     - 5.5
     - 0.3125
     - 0.46
     - 0.54
   * - ss_hot_hv
     - 0.297
     - 5.5
     - 0.3125
     - 0.90
     - 1.05
   * - ss_cold_hv
     - 0.362
     - 5.5
     - 0.3125
     - 0.74
     - 0.86

Each corner has one row for the set width and one for the reset width, named
``pulse_set_width_CORNER`` and ``pulse_reset_width_CORNER``, with ``corners``
naming that corner alone. They are stretch rows until the benches of the
whole shifter fix the width.

At the 5.5 V corners the window is only 17 % wide, and the charge of the chain
spreads by 14 % over the corners, so we centred the design on those corners.
fs_cold holds the least charge, 3 % above its minimum, and ff_cold the most,
2.5 % below its maximum. The tt width of 0.596 ns is just below the plan's
first cut (0.6 to 1 ns), because the window at tt ends at 0.66 ns.

The pulse alone costs 4.0 to 4.9 pJ at these widths (the charge times
5 V + 2 vfloat), highest at ff_cold, so the 5 pJ energy row leaves 0.1 to
1.0 pJ for the latch, the mirrors and the low side. Even at Q_min the pulse
would cost 3.7 to 4.3 pJ. The low side takes 0.11 to 0.18 pJ per
transition from VDDL in the sizing runs.

Two rows bind. VIN at vdd / 2 to the gate at vdd / 2 may take at most 0.5 ns
for each edge at every corner, which is the 0.25 ns for the input inverter and
edge gate plus the 0.25 ns for the gate driver and pulldown turn-on.

.. list-table:: Rows
   :header-rows: 1
   :widths: 34 26 22 18

   * - row
     - figure
     - limit
     - kind
   * - pulse_delay_set
     - pulse.delay_set_ns
     - at most 0.5 ns
     - binding
   * - pulse_delay_reset
     - pulse.delay_reset_ns
     - at most 0.5 ns
     - binding
   * - pulse_set_width_CORNER
     - pulse.set_width_ns
     - window above
     - stretch
   * - pulse_reset_width_CORNER
     - pulse.reset_width_ns
     - window above
     - stretch

Bench
-----

The bench ``xschem/tb_pulse_generator.sch`` feeds the cell from VDDL = vdd
and loads GS and GR with the cell ``pulldown_pair``. Each pulldown drain is
held at 5 V through 5 kOhm, which stands in for the mirror diode. VIN rises at
2 ns and falls at 12 ns, with 100 ps edges, and the run ends at 22 ns.

It prints ``set_width_ns`` and ``reset_width_ns``, the time that GS and GR
spend above vdd / 2, and ``delay_set_ns`` and ``delay_reset_ns``, from VIN
crossing vdd / 2 to the gate crossing vdd / 2. The set pulse is looked for
between 2 and 12 ns and the reset pulse after 12 ns. A crossing that is not
found, or a gate that is already high when its window opens, prints no figure
and makes the deck quit with status 1.

The bench's own tests (``tests/test_pulse_bench.py``) run it against an ideal
generator with unequal pulses (set 0.6 ns wide after 0.15 ns, reset 0.8 ns
wide after 0.25 ns) and a stand-in for the pulldowns. They also run it against
generators that never pulse, that pulse on the wrong edges, that pass VIN
through, and that idle high, and each of these must fail.

Schematic results
-----------------

The sizing runs used a configuration, ``pulse_sizing.toml``, that held only
``include = "signoff/level_shifter.toml"`` and a ``[[cell]]`` entry with
``name = "pulse_generator"`` and ``layout = ""``. The table was made by
``signoff sim pulse_sizing.toml pulse --schematic -j 4 --samples 0``, which
runs the seven corners of the configuration and judges each window row at its
own corner. Every row is met. The same command on
``signoff/level_shifter.toml`` gave the same figures, although the cell is not
yet listed there. The charge column is the wider of the two pulses times the
pulldown current of the windows table.

.. list-table::
   :header-rows: 1
   :widths: 14 20 11 11 11 11 11

   * - corner
     - process, temp, vdd
     - set width (ns)
     - reset width (ns)
     - set delay (ns)
     - reset delay (ns)
     - charge (pC)
   * - tt
     - tt, 27 C, 1.80 V
     - 0.596
     - 0.596
     - 0.083
     - 0.105
     - 0.301
   * - ss_hot
     - ss, 125 C, 1.60 V
     - 0.958
     - 0.955
     - 0.122
     - 0.150
     - 0.284
   * - ff_cold
     - ff, -40 C, 1.95 V
     - 0.416
     - 0.419
     - 0.063
     - 0.081
     - 0.305
   * - sf_hot
     - sf, 125 C, 1.60 V
     - 0.782
     - 0.785
     - 0.095
     - 0.123
     - 0.314
   * - fs_cold
     - fs, -40 C, 1.95 V
     - 0.478
     - 0.477
     - 0.074
     - 0.092
     - 0.276
   * - ss_hot_hv
     - ss, 125 C, 1.60 V
     - 0.958
     - 0.955
     - 0.122
     - 0.150
     - 0.284
   * - ss_cold_hv
     - ss, -40 C, 1.60 V
     - 0.809
     - 0.812
     - 0.118
     - 0.157
     - 0.294

ss_hot and ss_hot_hv differ only in vfloat, which does not reach this cell,
so their figures are equal. Note that ``--corner`` with a list of corners made
``signoff sim`` judge every window row at every listed corner, so the table
was made without it.

In the sizing runs GS stayed below 2 mV through the falling edge of VIN and
GR through the rising edge at every corner. Both gates reached vdd, with up to
3 % of overshoot where SETB or RESETB rises at the end of the pulse and
couples through the driver, and rose from 10 to 90 % in 40 to 66 ps.

Wiring will lengthen the pulses. A sizing run with 0.5 fF added on each of the
14 inner nodes widened every pulse by about 10 %, which takes ff_cold past its
maximum. Shortening the chain NMOS from 0.44 to 0.39 um brought the widths
back within 2 % and kept the charge spread at 11 %. The chain length will
therefore be trimmed on the extracted widths.
