Pulse generator
===============

The cell ``pulse_generator`` turns each edge of the PWM input VIN into a short
pulse on the gate of one interface pulldown. A rising edge gives a set pulse
on GS, which turns on MS, and a falling edge gives a reset pulse on GR, which
turns on MR. Both gates swing from VSSL to VDDL. The cell sits in the low-side
domain and uses thin-oxide devices only (nfet_01v8 and pfet_01v8), with every
NMOS body on VSSL and every PMOS body on VDDL.

The rows are judged on the extracted netlist, and every figure in this note is
an extracted figure unless it says otherwise.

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

An input inverter (MP0/MN0) gives VINB. Each gate has an edge detector of its
own, a NAND of its input and the end of a three-stage chain that starts from
the same input:

- SETB = not (VIN and S3), where S1 to S3 delay VIN through three inverting
  stages, so SETB goes low when VIN rises and returns when the edge reaches S3.
- RESETB = not (VINB and R3), where R1 to R3 delay VINB in the same way.

Two inverters (MPGS/MNGS and MPGR/MNGR) drive GS and GR from SETB and RESETB.
In each NAND the input that arrives last (VIN or VINB) drives the device next
to the output, so the middle node of the stack is already discharged when the
pulse starts.

The first stage of each chain is a NAND of the chain's input and the other
gate's output (S1 = not (VIN and RESETB), R1 = not (VINB and SETB)). Its NMOS
that the input drives is long and narrow, so S1 and R1 fall slowly, and its
two PMOS are wide, so they rise fast. Stages 2 and 3 are fast both ways. The
pulse width is therefore one slow NMOS fall and two fast edges, and it follows
the NMOS current as the pulldown does.

Short input pulses
~~~~~~~~~~~~~~~~~~

A pulse of VIN shorter than the chain either passes whole or is swallowed
whole. A pulse is never cut in half, so the edge that leaves VIN in its final
state always produces its own gate pulse.

- The edge that ends a pulse re-arms its own detector at once. A VIN pulse
  re-arms the detector of the opposite edge through fast edges only, and the
  slow stage then holds the re-armed level for as long as a full pulse lasts.
- The other gate's output re-arms the chain directly through the first stage.
  A SETB pulse of any length pulls R1 high and cuts its NMOS stack, and
  RESETB does the same to S1. So a first pulse that is strong enough to
  move the latch has already re-armed the second.
- The first pulse ends as soon as VIN returns. The second pulse then starts
  at once, with its full width.

The first generator shared one chain from VINB between the two gates, and the
reset waited for a high pulse of VIN to pass three slow stages to D3. A pulse
that the chain swallowed set the latch and never reset it (0.3 ns at tt,
0.6 ns at ss_hot). The first trial of the new chains still had a band of
widths where the set passed and the reset did not, 0.14 to 0.24 ns at ss_hot,
because the re-arm had to swing VINB through MN0 before R1 could rise. The
NAND in the first stage closed that band (doc/design_review.rst, DR-20).

The extracted generator was swept on a 10 ps grid of input pulse widths from
0.04 to 0.40 ns, and at 0.5, 0.7, 1.0, 1.5 and 2 ns, for both polarities, with
the pulldowns as the load as in the bench below. A gate counts as having
fired when it passes vdd / 2. These were scratch decks on the netlist of
``signoff sim signoff/level_shifter.toml pulse -j 7 --samples 0`` (final
layout, 2026-12-22), one run a width. ss_hot_hv gives the figures of
ss_hot.

.. list-table:: Extracted generator, input pulses (ns)
   :header-rows: 1
   :widths: 14 14 14 18 14 26

   * - corner
     - high pulse swallowed up to
     - high pulse passes both from
     - shortest GR after a GS
     - low pulse GR swallowed up to
     - low pulse, GS alone (GR swallowed)
   * - tt
     - 0.12
     - 0.13
     - 0.287
     - 0.14
     - 0.09 to 0.14
   * - ss_hot
     - 0.19
     - 0.20
     - 0.442
     - 0.19
     - 0.10 to 0.19
   * - ff_cold
     - 0.09
     - 0.10
     - 0.267
     - 0.11
     - 0.07 to 0.11
   * - sf_hot
     - 0.13
     - 0.14
     - 0.465
     - 0.16
     - 0.10 to 0.16
   * - fs_cold
     - 0.11
     - 0.13
     - 0.0 (0.12 ns, see below)
     - 0.12
     - 0.07 to 0.12
   * - ss_cold_hv
     - 0.18 (0.19 fires GR alone)
     - 0.20
     - 0.647
     - 0.24
     - 0.14 to 0.24

No pulse of either polarity fires its first gate without the second, but one.
At fs_cold a 0.12 ns high pulse lifts GS past vdd / 2 for 7 ps and GR not at
all, far below the 0.18 ns ideal pulse that flips the latch there. A low pulse
that is too short to fire GR still re-arms the set chain, so GS fires alone.
That pulse only confirms the state that VOUT already holds. The second pulse
after a passed first one is at least 0.267 ns long, against the shortest
flipping ideal pulses of the windows' derivation (0.14 to 0.28 ns).

Sizes
~~~~~

Every NMOS finger is 0.42 um wide and every PMOS finger 0.84 um wide. W is the
total width.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 10 10 10 10 10

   * - device
     - type
     - D
     - G
     - S
     - W (um)
     - L (um)
     - nf
   * - MP0
     - pfet_01v8
     - VINB
     - VIN
     - VDDL
     - 6.72
     - 0.15
     - 8
   * - MN0
     - nfet_01v8
     - VINB
     - VIN
     - VSSL
     - 2.52
     - 0.15
     - 6
   * - MP4 (S1)
     - pfet_01v8
     - S1
     - VIN
     - VDDL
     - 6.72
     - 0.15
     - 8
   * - MPA4
     - pfet_01v8
     - S1
     - RESETB
     - VDDL
     - 1.68
     - 0.15
     - 2
   * - MN4
     - nfet_01v8
     - S1
     - VIN
     - XS1
     - 0.42
     - 0.42
     - 1
   * - MNA4
     - nfet_01v8
     - XS1
     - RESETB
     - VSSL
     - 1.26
     - 0.15
     - 3
   * - MP1 (R1)
     - pfet_01v8
     - R1
     - VINB
     - VDDL
     - 6.72
     - 0.15
     - 8
   * - MPA1
     - pfet_01v8
     - R1
     - SETB
     - VDDL
     - 1.68
     - 0.15
     - 2
   * - MN1
     - nfet_01v8
     - R1
     - VINB
     - XR1
     - 0.84
     - 0.5
     - 2
   * - MNA1
     - nfet_01v8
     - XR1
     - SETB
     - VSSL
     - 1.26
     - 0.15
     - 3
   * - MP5, MP6, MP2, MP3
     - pfet_01v8
     - S2, S3, R2, R3
     - S1, S2, R1, R2
     - VDDL
     - 3.36
     - 0.15
     - 4
   * - MN5, MN6, MN2, MN3
     - nfet_01v8
     - S2, S3, R2, R3
     - S1, S2, R1, R2
     - VSSL
     - 1.68
     - 0.15
     - 4
   * - MPS1, MPR1
     - pfet_01v8
     - SETB, RESETB
     - VIN, VINB
     - VDDL
     - 1.68
     - 0.15
     - 2
   * - MPS2, MPR2
     - pfet_01v8
     - SETB, RESETB
     - S3, R3
     - VDDL
     - 3.36
     - 0.15
     - 4
   * - MNS1, MNR1
     - nfet_01v8
     - SETB, RESETB
     - VIN, VINB
     - XS, XR
     - 2.52
     - 0.15
     - 6
   * - MNS2, MNR2
     - nfet_01v8
     - XS, XR
     - S3, R3
     - VSSL
     - 2.52
     - 0.15
     - 6
   * - MPGS, MPGR
     - pfet_01v8
     - GS, GR
     - SETB, RESETB
     - VDDL
     - 3.36
     - 0.15
     - 4
   * - MNGS, MNGR
     - nfet_01v8
     - GS, GR
     - SETB, RESETB
     - VSSL
     - 1.68
     - 0.15
     - 4

Every body is on its rail. The set chain's slow NMOS (0.42/0.42) is weaker
than the reset chain's (0.84/0.5), because VIN from the bench's source
drives S1 harder than MP0 drives R1 through VINB, and the two widths then
stay within 4 % of each other at every corner.

Pulse width windows
-------------------

A pulse delivers the charge Q = I w to the mirror, where I is the pulldown
current and w the width. The latch needs a least charge to flip, and the
energy per transition grows with Q, so each window is a charge window divided
by the pulldown current of its corner.

- The least charge comes from the shifter's own flip bench
  (``doc/mux_level_shifter.rst``). At each corner the shortest ideal gate
  pulse that flips the latch on an unboosted edge with VSSH at 0, times the
  pulldown current, is that corner's flip charge. The largest is 0.104 pC
  (fs_cold, 0.18 ns), and Q_min is 1.5 times that, 0.156 pC, at every
  corner. The first windows took Q_min = 0.267 pC from the 0.9 ns flip budget
  at ss_hot, which a review of the block step showed too small for the old
  latch. The latch and mirrors were then resized, and the windows derived
  again.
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
     - 0.31
     - 0.66
   * - ss_hot
     - 0.297
     - 4.5
     - 0.357
     - 0.53
     - 1.20
   * - ff_cold
     - 0.727
     - 5.5
     - 0.3125
     - 0.22
     - 0.43
   * - sf_hot
     - 0.400
     - 4.5
     - 0.357
     - 0.39
     - 0.89
   * - fs_cold
     - 0.576
     - 5.5
     - 0.3125
     - 0.27
     - 0.54
   * - ss_hot_hv
     - 0.297
     - 5.5
     - 0.3125
     - 0.53
     - 1.05
   * - ss_cold_hv
     - 0.362
     - 5.5
     - 0.3125
     - 0.43
     - 0.86

Each corner has one row for the set width and one for the reset width, named
``pulse_set_width_CORNER`` and ``pulse_reset_width_CORNER``, with ``corners``
naming that corner alone. They are stretch rows until the benches of the
whole shifter fix the width.

With the new least charge every window runs from about half of its maximum
to the maximum. Every extracted width of the present generator lies inside its
window but the two at ss_cold_hv, 0.930 and 0.935 ns against 0.86 ns (see
Results for why).

The pulse alone costs 4.2 to 5.4 pJ at the present widths (the charge times
5 V + 2 vfloat), highest at ss_cold_hv, so the 5 pJ energy row leaves at most
0.8 pJ for the latch, the mirrors and the low side, and nothing at
ss_cold_hv. Even at Q_min the pulse would cost 2.2 to 2.5 pJ. With the first
generator the low side took 0.33 to 0.49 pJ per transition from VDDL on the
extracted netlist (the bench's VDDL source current integrated over each edge
and averaged over the two edges), and that was not measured again.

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

Results
-------

The extracted figures come from the ``signoff run
signoff/level_shifter.toml`` of 2026-12-22 with the present generator. The
delay rows are met at every corner, and 12 of the 14 width windows. The two
ss_cold_hv windows are missed by 8 %, because the chains were lengthened
until the block's delay after a falling slew held at ss_hot (2.422 ns
against 2.5 ns), and with the shorter chains that gave every window
(0.84 ns at ss_hot) it read 2.731 ns there. With the release clamps and the
wider latch PMOS of ``doc/mux_level_shifter.rst`` it reads 2.331 ns. The windows are stretch rows,
and the binding row comes first. The charge column is the wider of the two
pulses times the pulldown current of the windows table.

.. list-table:: Extracted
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
     - 0.605
     - 0.620
     - 0.146
     - 0.247
     - 0.313
   * - ss_hot
     - ss, 125 C, 1.60 V
     - 0.997
     - 1.017
     - 0.234
     - 0.371
     - 0.302
   * - ff_cold
     - ff, -40 C, 1.95 V
     - 0.411
     - 0.422
     - 0.104
     - 0.185
     - 0.307
   * - sf_hot
     - sf, 125 C, 1.60 V
     - 0.777
     - 0.794
     - 0.165
     - 0.284
     - 0.318
   * - fs_cold
     - fs, -40 C, 1.95 V
     - 0.493
     - 0.505
     - 0.134
     - 0.218
     - 0.291
   * - ss_hot_hv
     - ss, 125 C, 1.60 V
     - 0.997
     - 1.017
     - 0.234
     - 0.371
     - 0.302
   * - ss_cold_hv
     - ss, -40 C, 1.60 V
     - 0.930
     - 0.935
     - 0.234
     - 0.412
     - 0.338

The schematic figures below are of the first generator and were not run
again for the present one. They come from ``signoff sim signoff/level_shifter.toml pulse --schematic -j 4 --samples 0``,
run on 2026-12-22 with the cells in the kit's full device format (drain and
source junctions included). On the schematic only the two delay rows are met.

.. list-table:: Schematic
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
     - 0.245
     - 0.231
     - 0.064
     - 0.091
     - 0.124
   * - ss_hot
     - ss, 125 C, 1.60 V
     - 0.389
     - 0.361
     - 0.088
     - 0.121
     - 0.116
   * - ff_cold
     - ff, -40 C, 1.95 V
     - 0.174
     - 0.165
     - 0.049
     - 0.073
     - 0.126
   * - sf_hot
     - sf, 125 C, 1.60 V
     - 0.320
     - 0.300
     - 0.074
     - 0.105
     - 0.128
   * - fs_cold
     - fs, -40 C, 1.95 V
     - 0.198
     - 0.187
     - 0.057
     - 0.079
     - 0.114
   * - ss_hot_hv
     - ss, 125 C, 1.60 V
     - 0.389
     - 0.361
     - 0.088
     - 0.121
     - 0.116
   * - ss_cold_hv
     - ss, -40 C, 1.60 V
     - 0.318
     - 0.307
     - 0.091
     - 0.135
     - 0.115

ss_hot and ss_hot_hv differ only in vfloat, which does not reach this cell,
so their figures are equal. Note that ``--corner`` with a list of corners made
``signoff sim`` judge every window row at every listed corner, so the tables
were made without it.

At ss_cold_hv the reset delay of 0.295 ns splits into 98 ps from VIN to VINB,
101 ps from VINB to RESETB and 96 ps from RESETB to GR.

Measures added to copies of the extracted runs give the following. GS stays
below 10 mV through the falling edge of VIN and GR below 13 mV through the
rising edge at every corner. GS rises from 10 to 90 % in 67 to 114 ps.

Overshoot
~~~~~~~~~

With the present generator, node S1 of the set chain is kicked above VDDL
when VIN rises, and the thin-oxide devices on S1 exceed their 1.95 V rating
at fs_cold, where VDDL is 1.95 V. The block's stress row prints only its worst
device, which is the HSG receiver's (``doc/mux_level_shifter.rst``), so no
figure for S1 is given here.

The rest of this subsection and the next were written for the first
generator, with one shared chain, and their runs were not made again for the
present one. Their figures are not the present generator's.

Both gates reach vdd and overshoot where SETB or RESETB rises at the end of
the pulse, which couples into GS or GR through the driver's own gate-drain
capacitance and through the wires between them. With the earlier layout the
overshoot reached 9.5 % of vdd (1.752 V at ss_cold_hv and 2.067 V at fs_cold),
which puts more than the 1.95 V thin-oxide rating across the drivers. It now
reaches 5.2 % (1.683 V and 2.013 V).

In the earlier layout extraction gave 3.70 fF from GS to SETB, 4.38 fF from GR
to RESETB and 1.52 fF from GS to RESETB. With these set to zero in copies of
the runs, the overshoot at fs_cold and ss_cold_hv fell from 92 to 152 mV to 43
to 62 mV, so the wires gave more than half of it. GS and GR were the last
tracks of the bank, so each driver's drain lanes rose beside its own gate
lanes, at the 0.14 um met1 spacing, past the SETB and RESETB tracks to the top
of the bank, 3.8 to 4.3 um in each row. In both rows the GS track also ran
beside the RESETB track.

GR and GS now take the first two levels of the bank above the rail's, beside
VIN and VINB, so their drain lanes stop there. The four gates of each driver
are joined by an li bar over their contacts under a single lane, so three of
the four gate lanes beside the drain lanes are gone. The three couplings are
now 0.89, 0.79 and 0.44 fF. The bank is two levels shorter, so the cell is
712.8 um2 instead of 794.4 um2. SETB and RESETB carry less wire, so the delays
are 16 to 46 ps shorter and the widths 0.9 to 1.5 % shorter than with the
earlier layout.

The table gives the highest v(GS) and v(GR) over the run, from the earlier
layout, from the present one, and from copies of the present runs with the
wires from GS and GR to SETB and RESETB set to zero. ss_hot_hv gives the
figures of ss_hot.

.. list-table:: Highest GS / GR (V)
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - corner
     - vdd (V)
     - earlier layout
     - present layout
     - no wire to SETB, RESETB
   * - tt
     - 1.80
     - 1.868 / 1.888
     - 1.845 / 1.846
     - 1.835 / 1.836
   * - ss_hot
     - 1.60
     - 1.660 / 1.682
     - 1.638 / 1.642
     - 1.629 / 1.632
   * - ff_cold
     - 1.95
     - 2.022 / 2.038
     - 1.998 / 1.998
     - 1.987 / 1.988
   * - sf_hot
     - 1.60
     - 1.646 / 1.660
     - 1.630 / 1.631
     - 1.623 / 1.624
   * - fs_cold
     - 1.95
     - 2.042 / 2.067
     - 2.011 / 2.013
     - 1.998 / 2.000
   * - ss_cold_hv
     - 1.60
     - 1.727 / 1.752
     - 1.683 / 1.679
     - 1.663 / 1.660

What is left is mostly the drivers' own. Without the wires to SETB and RESETB
the gates still overshoot by 48 to 63 mV at fs_cold and ss_cold_hv, and the
wires that remain (the one gate lane and the li bar beside each driver's drain
lanes, and each gate's fringe to its drain contacts) add 13 to 20 mV. The
driver PMOS in its linear region couples SETB to GS through half its channel,
and its width sets both that capacitance and the current that pulls GS back,
so the size does not help: in copies of the present runs, half or twice the
driver PMOS width, or half the driver NMOS width, left the higher of the two
gates at fs_cold and ss_cold_hv within 5 mV of its figure.

At the 1.95 V corners any overshoot passes the rating, so the layout cannot
close this alone. Two changes would. VDDL could be held to at most 1.88 V,
1.95 V less the 63 mV by which fs_cold overshoots now. Or the drivers could be
5 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5), whose rating the overshoot
does not reach. With the same widths and L = 0.5 um in copies of the runs, the
reset delay became 0.557 ns at ss_cold_hv, past its 0.5 ns row, and the
overshoot grew, so they would need new sizes and a new layout.

The figures of both layouts come from
``signoff sim signoff/level_shifter.toml pulse -j 2 --samples 0``, run on
2026-12-22 before and after the change, and from measures added to copies of
those runs.

Extracted sizing
----------------

The trials below sized the first generator. The present one took its chain
lengths from the same trials and was tuned on the extracted netlist in a
few more steps: the slow NMOS of each chain's first stage was lengthened
until delay_rise_after_slew held at ss_hot, which costs the two ss_cold_hv
windows (see Results).

The first layout, drawn from the schematic sizing with eleven chain stages,
gave pulses 3.5 times longer than the schematic, and the reset delay failed
its row at ss_cold_hv. We resized on the extracted netlist. Each trial changed
``xschem/pulse_generator.sch`` and ``easel/cells/pulse_generator.py`` alike and
then ran ``make all``, ``signoff run signoff/level_shifter.toml --only lvs``
(which passed every time) and
``signoff sim signoff/level_shifter.toml pulse -j 4 --samples 0``, all on
2026-12-21. Delays are the worst over the corners. Widths are set / reset in
ns, and the count is of the 14 window rows met.

1. Schematic sizing with eleven stages, the starting point. Delays 0.434 ns
   (set, ss_hot) and 0.627 ns (reset, ss_cold_hv). Widths tt 2.098 / 2.149,
   ss_hot 3.422 / 3.468, ff_cold 1.436 / 1.486. None met.
2. ``CHAIN = 3`` with the sizes unchanged. Delays 0.336 and 0.478 ns. Widths
   tt 0.555 / 0.643, ss_hot 0.873 / 1.005, ff_cold 0.389 / 0.456. Nine met.
   The reset pulse was 13 to 17 % longer than the set pulse, because the set
   width holds one slow chain fall and the fast fall of VINB, and the reset
   width two slow chain falls.
3. MP0 6.72 um (8 fingers), MN0 0.42/0.15 um, every NAND NMOS 1.68 um
   (4 fingers) and the late NAND PMOS (MPS2, MPR2) 1.68 um (2 fingers).
   Delays 0.248 and 0.339 ns. Widths tt 0.785 / 0.777, ss_hot 1.290 / 1.258,
   ff_cold 0.533 / 0.535. None met. The delays were mended and the widths
   matched, but ss_cold_hv ran 1.45 to 1.50 times as long as tt, against
   1.39 for the pulldown current.
4. Chain PMOS 3.36 um (4 fingers), chain NMOS 0.84/0.52 um (2 fingers), late
   NAND PMOS 3.36 um (4 fingers) and MN0 1.26/0.44 um (3 fingers). Delays
   0.259 and 0.373 ns. Widths tt 0.605 / 0.596, ss_hot 1.014 / 0.975,
   ff_cold 0.400 / 0.403. 13 met, the reset width at fs_cold being 0.458 ns.
5. Every NAND NMOS 2.52 um (6 fingers), chain NMOS L 0.42 um and MN0 L
   0.39 um, the final sizes. Delays 0.223 and 0.341 ns. Widths tt
   0.597 / 0.593, ss_hot 0.989 / 0.954, ff_cold 0.402 / 0.411. All 14 met.

We chose trials 2 to 5 from 31 sizings that ran through the same three steps
on a copy of the repository. The others showed the following.

- Doubling the driver PMOS to 6.72 um lengthened the reset delay of trial 2
  from 0.478 to 0.521 ns, because SETB and RESETB then carry more gate and
  more coupling to GS and GR. The drivers kept their sizes.
- Doubling only the NAND NMOS cut that delay to 0.391 ns, and doubling only
  MP0 cut it to 0.423 ns.
- The chain NMOS length sets how ss_cold_hv follows tt. With the chain PMOS
  at 3.36 um, one NMOS finger of 0.15 or 0.20 um made the ss_cold_hv width
  1.60 or 1.49 times the tt width, and ss_hot only 1.53 to 1.59 times. Two
  fingers of 0.40 to 0.52 um made the ss_cold_hv width 1.37 to 1.43 times the
  tt width.
- A wider chain PMOS (5.04 um) or late NAND PMOS (5.04 um) moved the widths
  less than 0.5 % further from the window edges, so both stay at 3.36 um.

Every window is met, but the reset width sits only 2.4 % above the fs_cold
minimum and 1.5 % below the ss_cold_hv maximum. The ss_cold_hv width may be at
most 1.87 times the fs_cold width (0.86 / 0.46), the pulldown current gives
1.59, and the extracted design gives 1.77 (set) and 1.80 (reset). The chain's
falling edges stretch by 1.5 to 1.6 from fs_cold to ss_cold_hv, close to the
pulldown current, but each rising edge is made by a PMOS from a slowly falling
input and stretches by 2.1 to 2.3. These rising edges (D2 rising, and RESETB
rising after D3) take about 290 of the 593 ps of the reset width at tt. In
none of the sizings we tried would scaling every width alike have left more
than 3 % to the nearer of these two window edges.
