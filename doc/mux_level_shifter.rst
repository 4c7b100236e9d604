MUX-driven level shifter
========================

The block ``mux_level_shifter`` moves a PWM edge from the 1.8 V low-side
domain (VDDL over VSSL) into a 5 V floating domain (VDDH over VSSH) whose
ground is the half-bridge switch node. A rising edge of VIN makes a set pulse
on GS and a falling edge a reset pulse on GR. Each pulse turns on one
thick-oxide pulldown, and its drain current is mirrored in the floating domain
into a cross-coupled latch on VX and VY. VOUT follows VY through the output
buffer.

Two 2:1 MUXes give VA = HSG ? VX : VY and VB = HSG ? VY : VX. They drive the
rail-side switches PM5 (VA), NM5 (VB), PM10 (VB) and NM10 (VA), which enable
one extra mirror pair on one side: PM4 and NM4 for set, PM9 and NM9 for reset.
In both steady states the enabled pair is the one that holds the state, so a
slew of VSSH meets the latch with one more copy on its own side. The HSG
receiver turns the sensed gate into full-swing selects with hysteresis
(``doc/hsg_receiver.rst``).

The schematic is ``xschem/mux_level_shifter.sch``. It places the cells' own
symbols, and each cell is signed off alone (``doc/cells.rst``). Every figure
below is a schematic figure. The block has no layout yet, so the rows are held
on the schematic (the ``ROW/schematic`` items of ``signoff run``) until the
extracted block exists.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 12 62

   * - port
     - domain
     - direction
     - meaning
   * - VIN
     - low side
     - in
     - PWM input, 0 to VDDL
   * - VDDL
     - low side
     - supply
     - 1.8 V nominal (1.60 to 1.95 V)
   * - VSSL
     - low side
     - supply
     - ground, the substrate
   * - VDDH
     - floating
     - supply
     - VSSH + vfloat (4.5 to 5.5 V)
   * - VSSH
     - floating
     - supply
     - switch node, 0 to 5 V
   * - HSG
     - floating
     - in
     - sensed high-side gate, VSSH to VDDH (MUX select)
   * - VOUT
     - floating
     - out
     - level-shifted output, VSSH to VDDH

Signal path
-----------

.. list-table:: Instances
   :header-rows: 1
   :widths: 18 22 60

   * - instance
     - cell
     - connections
   * - xpulse
     - pulse_generator
     - VIN to GS and GR
   * - xpulldown
     - pulldown_pair
     - MS (GS to DS) and MR (GR to DR)
   * - xset_pmos
     - pmos_mirror_group
     - diode on DS; PM3 (MB) and PM4 (MC, source P5) on VY; ME feeds NS
   * - xreset_pmos
     - pmos_mirror_group
     - diode on DR; PM8 (MB) and PM9 (MC, source P10) on VX; ME feeds NR
   * - xset_nmos
     - nmos_mirror_group
     - diode on NS; NM3 (MB) and NM4 (MC, source N5) on VX
   * - xreset_nmos
     - nmos_mirror_group
     - diode on NR; NM8 (MB) and NM9 (MC, source N10) on VY
   * - xlatch
     - latch_pair
     - VX and VY
   * - xmux
     - mux_pair
     - VA, VB and the switches PM5, NM5, PM10 and NM10
   * - xbuffer
     - output_buffer
     - VY to VOUT, dummy input on VX
   * - xreceiver
     - hsg_receiver
     - HSG to SEL and SELB

A set pulse of current I in MS gives I into VY through PM3 and 2I into the
NMOS diode NS through ME, and NM3 copies 8I out of VX. The reset side is the
mirror image. The PTAC shifter can be drawn from the same cells by leaving out
xmux, xreceiver and the extra devices.

Sizing
------

Two conditions set the sizes.

- With VSSH at 0 the pulldown drain sits at VDDH less the PMOS diode's Vsg.
  The diode is W 4, L 0.5 (it was W 4, L 1, which needs 3.7 V at tt). At
  vfloat 4.5 V and VSSH 0 its drain then sits at 1.52 V at ff_cold
  (0.609 mA), 1.76 V at tt and 2.14 V at ss_hot. The pulldown's Vdsat is
  0.50 V at tt, so it stays saturated, and its current is within 4 % of what a
  W 16 diode would allow. These are DC operating points of one pulldown under
  one diode at each corner, from a scratch ngspice deck run on 2026-12-22.
- Every reset edge, and a set edge inside the select's release window, gets no
  extra drive. The latch is therefore sized against the unboosted copy. The
  latch NMOS are long (L 2) so that PM3 can lift VY past them, and NM3 carries
  eight times the pulldown current so that it pulls VX through the latch PMOS.

The schematic's pulses are short. The pulse generator's width comes mostly
from wiring (``doc/pulse_generator.rst``), so on the schematic it is 0.15 to
0.35 ns against 0.40 to 0.99 ns extracted. The floating side is sized to flip
on the schematic's pulses, which costs gain and energy. The extracted block
will have pulses about 2.8 times longer, and that margin can then be traded
back for energy on the extracted netlist.

The PMOS output MB was tried at W 8 and the NMOS mirror at L 1. W 8 added
diode-node capacitance and flipped no faster. L 1 halved the energy at most
corners, but ss_hot_hv then needed a 0.34 ns ideal pulse against the 0.326 ns
that the generator gives there.

.. list-table:: Sizes of the floating side (W and L in um)
   :header-rows: 1
   :widths: 22 26 10 10 10 22

   * - cell
     - device
     - W
     - L
     - nf
     - ratio
   * - pmos_mirror_group
     - MA, diode
     - 4
     - 0.5
     - 4
     - 1
   * - pmos_mirror_group
     - MB (PM3, PM8)
     - 4
     - 0.5
     - 4
     - 1
   * - pmos_mirror_group
     - MC (PM4, PM9)
     - 4
     - 0.5
     - 4
     - 1
   * - pmos_mirror_group
     - ME, feed to the NMOS diode
     - 8
     - 0.5
     - 8
     - 2
   * - nmos_mirror_group
     - MA, diode
     - 1.68
     - 0.5
     - 4
     - 1
   * - nmos_mirror_group
     - MB (NM3, NM8)
     - 6.72
     - 0.5
     - 16
     - 4
   * - nmos_mirror_group
     - MC (NM4, NM9)
     - 6.72
     - 0.5
     - 16
     - 4
   * - latch_pair
     - MP1, MP2
     - 1.68
     - 0.5
     - 4
     -
   * - latch_pair
     - MN1, MN2
     - 1.68
     - 2
     - 4
     -

The pulldowns (W 4, L 0.5), the MUX pair, the output buffer, the receiver and
the pulse generator keep the sizes of their own notes.

Benches
-------

``xschem/tb_transfer.sch`` (deck ``build/benches/transfer.spice``, parameters
vdd, vfloat and vssh) parks VSSH at vssh, holds VDDH vfloat above it and loads
VOUT with 1 fF. The latch starts in S0 with the select low, from an operating
point found with ``.ic`` on VX and VY. VIN has four edges:

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - edge
     - time
     - history
   * - A
     - 5 ns rise
     - from rest with SEL low, so the set pair is enabled
   * - B
     - 45 ns fall
     - SEL high, so the set pair is enabled and the reset is unboosted
   * - C
     - 65 ns rise
     - HSG fell at 55 to 60 ns, SEL has not released, so the set is unboosted
   * - D
     - 70 ns fall
     - 5 ns after C with SEL still high, so the reset is unboosted while the set diode still conducts

HSG - VSSH follows the commanded state 10 ns late with vfloat / 5 ns edges, as
the gate driver would drive it. The deck fails the run when a crossing is
missing, when VOUT is in the wrong state before an edge, or when SEL is not
where the history needs it. It prints ``delay_rise_ns`` (the worse of A and
C), ``delay_fall_ns`` (the worse of B and D), each edge's own delay, and
``energy_pj``, the integral of minus V times I of Vsupply, Vfloat and Vswitch
from 4 to 64 ns, halved. The deck runs with Gear integration, because the
trapezoidal steps stalled at the input breakpoints after the long idle
stretches at ss_hot and ss_cold_hv.

``xschem/tb_flip.sch`` (deck ``build/benches/flip.spice``) is a sizing bench
with no rows. It wires the same cells as the block, less the pulse generator
(a test holds its instance lines to the block netlist's), and drives GS at
5 ns and GR at 45 ns with ideal pulses of ``width`` ns. HSG
sits at VDDH, so the set starts from S0 with the reset pair enabled and the
reset from S1 with the set pair enabled, and neither is boosted. It prints
``delay_set_ns`` and ``delay_reset_ns`` from the gate edge to VOUT. The
transfer bench cannot vary the width, because its pulses come from the
generator inside the block.

The benches' own tests (``tests/test_transfer_bench.py`` and
``tests/test_flip_bench.py``) run them against behavioural stand-ins. They
cover unequal delays, the worse history in both orders, delays of 2.48 and
2.52 ns, a shifter that never switches or switches the wrong way, a missing
SEL vector, a run with no data, a select that releases early, and the energy
of known currents against the hand figure.

Results on the schematic
------------------------

Made by ``signoff sim signoff/level_shifter.toml transfer --schematic -j 6
--samples 0 --at vssh=0,5`` on 2026-12-22. The same figures come from the
``delay_rise/schematic`` and ``delay_fall/schematic`` items of ``signoff run``.
Delays are in ns and energy in pJ. Every delay row is met, with 0.889 ns the
worst (the set inside the release window, ss_hot, VSSH 0).

.. list-table::
   :header-rows: 1
   :widths: 14 8 11 11 11 11 11 11

   * - corner
     - vssh
     - rise A
     - rise C
     - fall B
     - fall D
     - delay rise
     - energy
   * - tt
     - 0
     - 0.511
     - 0.639
     - 0.407
     - 0.397
     - 0.639
     - 9.6
   * - tt
     - 5
     - 0.320
     - 0.376
     - 0.301
     - 0.297
     - 0.376
     - 12.6
   * - ss_hot
     - 0
     - 0.738
     - 0.889
     - 0.593
     - 0.571
     - 0.889
     - 6.5
   * - ss_hot
     - 5
     - 0.466
     - 0.531
     - 0.429
     - 0.422
     - 0.531
     - 8.9
   * - ff_cold
     - 0
     - 0.399
     - 0.523
     - 0.314
     - 0.308
     - 0.523
     - 17.7
   * - ff_cold
     - 5
     - 0.246
     - 0.294
     - 0.231
     - 0.229
     - 0.294
     - 20.7
   * - sf_hot
     - 0
     - 0.603
     - 0.734
     - 0.500
     - 0.485
     - 0.734
     - 7.8
   * - sf_hot
     - 5
     - 0.411
     - 0.466
     - 0.377
     - 0.373
     - 0.466
     - 10.8
   * - fs_cold
     - 0
     - 0.464
     - 0.602
     - 0.357
     - 0.348
     - 0.602
     - 15.6
   * - fs_cold
     - 5
     - 0.272
     - 0.324
     - 0.251
     - 0.248
     - 0.324
     - 18.6
   * - ss_hot_hv
     - 0
     - 0.723
     - 0.871
     - 0.588
     - 0.568
     - 0.871
     - 12.2
   * - ss_hot_hv
     - 5
     - 0.424
     - 0.478
     - 0.386
     - 0.382
     - 0.478
     - 15.9
   * - ss_cold_hv
     - 0
     - 0.592
     - 0.735
     - 0.498
     - 0.488
     - 0.735
     - 13.3
   * - ss_cold_hv
     - 5
     - 0.353
     - 0.400
     - 0.340
     - 0.338
     - 0.400
     - 16.7

The delay fall is the worse of B and D, which is B at every corner. VSSH at 0
is the slow case. At VSSH 5 the pulldown drain sits near 7 V, where the
device's impact-ionisation current adds to its channel current (0.97 mA
drain current at Vds 7 V and tt against 0.50 mA at 5 V, in a DC run of one
pulldown), so those edges are faster and cost more.

Pulse width and flip
--------------------

With the pulldown held on for 20 ns (``signoff sim signoff/level_shifter.toml
flip --schematic -j 8 --samples 0 --at vssh=0,5 --at width=20``, 2026-12-22)
the latch flips at every corner and both VSSH values. The slowest are
0.676 ns (set) and 0.490 ns (reset) at ss_hot with VSSH at 0.

The shortest ideal gate pulse that flips the latch on both unboosted edges
came from the same bench with ``--at width=0.1,0.12,...,0.4`` (16 widths,
2026-12-22). With VSSH at 5 every corner flips at 0.10 ns. With VSSH at 0:

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - corner
     - shortest (ns)
     - schematic pulse (ns)
     - extracted pulse (ns)
     - flip charge (pC)
   * - tt
     - 0.18
     - 0.207
     - 0.593
     - 0.091
   * - ss_hot
     - 0.26
     - 0.326
     - 0.954
     - 0.077
   * - ff_cold
     - 0.14
     - 0.147
     - 0.402
     - 0.102
   * - sf_hot
     - 0.18
     - 0.271
     - 0.782
     - 0.072
   * - fs_cold
     - 0.18
     - 0.166
     - 0.471
     - 0.104
   * - ss_hot_hv
     - 0.26
     - 0.326
     - 0.954
     - 0.077
   * - ss_cold_hv
     - 0.24
     - 0.274
     - 0.842
     - 0.087

The pulse columns are the shorter of the generator's set and reset widths
(``doc/pulse_generator.rst``). The flip charge is the shortest width times the
pulldown current at Vds = 5 V. On the schematic the margin is thin: 1.05 at
ff_cold, 1.15 at tt and 1.25 at ss_hot, taken as the generator's width over
the shortest. At fs_cold the ideal pulse needs
0.18 ns where the generator gives 0.166 ns at vdd / 2, yet the transfer bench
flips there, because the generator's pulse keeps the pulldown on past its
vdd / 2 width and overshoots. The extracted pulses are 2.6 to 4.3 times the
shortest width.

The pulse-width windows in ``signoff/level_shifter.toml`` were derived again
from these charges, in the same way as before: the least charge is 1.5 times
the largest flip charge (fs_cold, 0.104 pC), 0.156 pC, and the most is still
the energy row's 5 pJ / (5 V + 2 vfloat). The lower edges fell by 40 %, and the
extracted widths stay inside every window.

Energy
------

Every corner misses the 5 pJ stretch row, by 1.3 to 4.1 times. The hand figure
of the energy budget, (VDDH above ground + 2 vfloat) times the pulse charge
(the feed is 2:1 here), gives about 1.4 pJ at tt with VSSH 0 (0.43 mA for
0.22 ns, 15 V). The bench's 9.6 pJ at that point is half of 19.3 pJ over
both edges, which splits as follows, from measures added to a copy of that
run:

- 4.7 pJ in the 4 ns after the set edge and 5.9 pJ after the reset edge. The edge windows hold the pulse, the latch and
  buffer swing, and the current that NM3 and PM3 push through the latch while
  it flips.
- 4.0 pJ while HSG rises and falls (the receiver, the selects and the MUX).
- 4.6 pJ in the quiet stretches. The mirror diode of the side that fired last
  decays for microseconds, and its 8x copy fights the latch once the other
  edge has flipped it: VDDH still delivers 11 uA 35 ns after the set edge and
  21 uA 17 ns after the reset edge.
- 0.30 pJ from VDDL, for both edges.

The crowbar through the decaying copy grows with the gain that the short
schematic pulses force, which is why the extracted block is the place to trade
it back. The bench's own arithmetic is checked against the same hand formula
on a stand-in with known currents (``tests/test_transfer_bench.py``), where it
agrees within 0.1 %.

Open
----

- Every row is held on the schematic only. delay_rise and delay_fall stay in
  ``signoff/pending`` until the block is laid out and extracted.
- The CMTI rows and the delays just after a slew need the cmti bench.
- The energy stretch row is missed at every corner (6.5 to 20.7 pJ).
- The flip margin on the schematic's pulses is 0.92 to 1.51 by the ideal-pulse
  measure, although the transfer bench flips at every corner.
