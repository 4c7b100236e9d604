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
symbols, and each cell is signed off alone (``doc/cells.rst``). The layout is
drawn by ``easel/cells/mux_level_shifter.py`` as one flat cell, and every row
is judged on its extracted netlist (see Layout and Results on the extracted
block below). The sections on the schematic record how the sizes were set.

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
     - PWM input, 0 to VDDL, driven by a logic gate (see Operation)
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

Operation
---------

VIN must be driven by a logic gate on VDDL. Every delay and settle figure of
this note is taken with VIN from an ideal source, with 100 ps edges on the
transfer and cmti benches and 40 ps edges on the short-pulse and
runt-then-edge benches. A slow VIN edge can fire both pulse gates, and VOUT can then switch
more than once on one edge. A kit buffer's edges are slower than the benches'
and lengthen the delays at the slow corners.

VOUT is not defined after power-up. A pulse-triggered latch takes VIN's state
only at an edge, so VOUT can come up high with VIN low, and it is defined once
VIN has risen and fallen with both supplies up. The high-side switch must be
held off until then. In a half-bridge whose bootstrap is charged through the
low-side switch, a high VOUT at power-up would turn the high side on against
the low side.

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
     - diode on NS; NM3 (MB) and NM4 (MC, source N5) on VX; MF (OUT3) on NR
   * - xreset_nmos
     - nmos_mirror_group
     - diode on NR; NM8 (MB) and NM9 (MC, source N10) on VY; MF (OUT3) on NS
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

A set pulse of current I in MS gives 2I into VY through PM3 and 2I into the
NMOS diode NS through ME, and NM3 copies 8I out of VX. The reset side is the
mirror image. Each NMOS group also has an output MF at half its diode's
current (W 1.68, L 1), whose drain is the other group's diode: the set
group's MF pulls NR down and the reset group's pulls NS down. When one side
fires, its NMOS diode rises and MF turns off the other side's NMOS copies at
once, instead of leaving them to decay against the new edge. The two MF form
a cross-coupled pair with a loop gain of a quarter, so it does not latch, and
at rest each NMOS diode sits 20 to 30 mV lower.

Each NMOS group also has a release clamp MG (W 0.84, L 0.5) from its diode
to VSSH. Its gate is the latch node that stands where the group's own pulse
would put it: VY for the set diode NS and VX for the reset diode NR. A real
edge therefore meets its own clamp off. A redundant pulse (a reset with the
latch already in S0, say) meets it on, and the clamp pulls that diode's
decaying current down before the next edge. At rest the clamped diode sits
at 0 V and the other at about 0.34 V. The PTAC shifter can be drawn from the
same cells by leaving out xmux, xreceiver and the extra devices.

Sizing
------

Three conditions set the sizes.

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
  At ss_hot an unboosted set ends its pulse with VX low and VY still near
  VSSH, and the latch PMOS finishes the flip, so they are W 2.52 (they were
  1.68, and the unboosted set then took 2.537 ns to the 90 % band at ss_hot,
  VSSH 0).
- VOUT follows VY, which a reset pulls down through the 8I copy NM8 but a set
  lifts through the PMOS copy PM3 and the latch PMOS. With PM3 at the
  diode's size, VY crossed half swing 0.65 ns after VX on an unboosted set
  from rest at ss_hot (VSSH 0, HSG at VDDH), and with wire resistance the
  runt-then-edge row was missed (DR-30). PM3 and PM8 are therefore twice the
  diode (W 8), and the buffer's first NMOS is as wide as its PMOS (W 2), so
  that YB falls early on the rising VY. In copies of the extracted netlist of
  commit 031881e with only the device widths changed, that set reached the
  90 % band in 2.073 ns with PM3 doubled, 1.850 ns with the buffer NMOS
  doubled as well and 2.417 ns as drawn, while the unboosted reset moved from
  1.867 to 1.895 ns. A wider latch PMOS (W 5.04) gave the set 2.343 ns but
  the reset 2.184 ns. On the drawn layout the set takes 1.914 ns and the
  reset 1.949 ns (ngspice on the extraction without wire resistance of
  commit 328e222, ss_hot, 2026-12-23).

The schematic's pulses are short. The pulse generator's width comes mostly
from wiring (``doc/pulse_generator.rst``), so on the schematic the first
generator gave 0.15 to 0.35 ns against 0.40 to 0.99 ns extracted. The floating side is sized to flip
on the schematic's pulses, which costs gain and energy. The extracted block
will have pulses about 2.8 times longer, and that margin can then be traded
back for energy on the extracted netlist.

The PMOS output MB was tried at W 8 on the schematic first, where it added
diode-node capacitance and flipped no faster with the flip bench's ideal
pulses. On the extracted block the latch's finish after the flip is what
takes the time, and there W 8 is the faster size (above). The NMOS mirror was
tried at L 1. L 1 halved the energy at most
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
     - 8
     - 0.5
     - 8
     - 2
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
   * - nmos_mirror_group
     - MF, interlock onto the other diode
     - 1.68
     - 1
     - 4
     - 1/2
   * - nmos_mirror_group
     - MG, release clamp
     - 0.84
     - 0.5
     - 2
     -
   * - latch_pair
     - MP1, MP2
     - 2.52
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

Layout
------

.. image:: figures/mux_level_shifter.png
   :width: 100%

The picture is made from the built GDS by ``python
doc/figures/render_layout.py build/gds/mux_level_shifter.gds
doc/figures/mux_level_shifter.png`` (KLayout, wells, diffusion, poly and
metals only).

The block is one flat cell of 112.1 um by 81.6 um (9148.7 um2). The floating
domain sits in one deep n-well tub of 110.8 um by 49.7 um, closed by an n-well
ring with n+ taps at VDDH. The floating cells are drawn bare, with their rows
and rings but without tubs of their own, and stand in three rows inside it:

- Bottom row: the two PMOS mirror groups, the set group on the left and the
  reset group as its mirror image on the right. Their n-well joins the tub
  ring's.
- Middle row: the two NMOS mirror groups, mirrored in the same way, in the
  isolated p-well with their p+ rings at VSSH.
- Top row: mux_pair, latch_pair, output_buffer and hsg_receiver, with their
  PMOS wells on one line, so that a single n-well band joins them to the top
  of the tub ring.

The pulldown pair stands 2 um below the tub ring's n-well, centred on the
block's axis, so that DS and DR rise straight into the PMOS diodes as two
met3 columns that are mirror images (equal length and equal neighbours). The
pulse generator stands below the pulldowns on the substrate, turned over so
that its p+ ring at VSSL faces theirs and its n-well at VDDL is more than
4.5 um from the deep n-well (nwell.7 in Magic's rules). The thick-oxide marker
covers the tub and the pulldowns and leaves the pulse generator thin.

Wires between the floating cells run in a channel between the middle and top
rows: eight met4 tracks at a 0.8 um pitch, reached by met3 columns. The
columns of the two halves stand at mirror positions. VX and VY each lie
between their own half's switch nodes (P5 and N5 around VX, N10 and P10
around VY), five tracks apart, and span the same length. With them side by
side they had 18.6 fF between them and delay_rise was 0.11 ns longer at
ss_hot, because the latch's flip doubles that capacitance.

The supplies run over the rings on met5 (``easel/grid.py``, drawn by
``supply_grid`` in the block generator). VDDH is a 2 um frame over the tub
ring, with 1.8 um strips over the outer edges and the sides of every PMOS
ring, joined to the frame. VSSH is a 1.8 um strip along the top of the
channel, with strips up the sides and along the lower edges of the top row's
NMOS rings, and 2 um links at both ends of the channel, outside its tracks,
down to strips over the outer ends of the NMOS mirror rings. VDDL and VSSL get
strips along the pulse generator's outer ring edges and sides. Each strip
meets its ring's met1 strap through via stacks (via, via2, via3 and via4, a
met4 pad of 1.18 um), at least 3 um apart, wherever every metal is free; the
stacks of the two mirrored halves stand at mirror places. 209 stacks join
the four nets. Two nets' strips keep 1.6 um (m5.2) apart at the middle of
the gap between their rows, so neither takes the ring edges that face that
gap, and gaps under 1.6 um between one net's strips are filled. The strips
leave the cells' insides and the channel bare, because metal over them loads
the signal nets (Wire resistance, below). VDDH and VSSH also still join the
rings by the met1 ties of the first layout.

Every port is a pin in the top cell: VIN on the pulse generator, VDDH on the
bottom side of the frame, VSSH on the strip along the channel's top, VDDL on
the strip under the pulse generator's PMOS ring, VSSL on the strip over its
NMOS ring, HSG and VOUT on their cells' risers. VX, VY,
SEL, VA, VB, DS, DR, NS and NR carry text labels.
The block passes both DRC decks, LVS and extraction in ``signoff run
signoff/level_shifter.toml``, and our guard-ring check finds 402 transistors
in their rings and one tub (``make check-guard-rings``).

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

At 90 ns the flip bench also gives GR for ``width`` ns, cut short at ``gap``
ns, and GS ``gap`` ns after GR for ``width`` ns, from S1 (GS sets it again at
65 ns). This is what the generator makes of a low VIN pulse of ``gap`` ns. It
prints ``delay_set_after_reset_ns`` from that GS to VOUT's last crossing of
vfloat / 2.

``xschem/tb_short_pulse.sch`` (deck ``build/benches/short_pulse.spice``,
parameters vdd, vfloat and vssh) gives VIN one pulse at 5 ns, with 40 ps
edges and its width taken at vdd / 2, from rest in the state before it: a
high pulse from S0 or a low pulse from S1, each with HSG held at VSSH and at
VDDH throughout, as it would be for a pulse much shorter than its own lag.
It runs 12 widths from 0.06 to 2 ns for each of the four cases, each its own
transient of 20 ns from an operating point set by ``.ic``. VOUT has left
VIN's state once it passes 10 % of vfloat from VIN's final rail, and the
settle time runs from VIN's last edge to VOUT's last crossing of that level.
It is zero when VOUT never crossed, and a VOUT that ends the run outside the
band reads the rest of the run (about 13 ns). The deck prints
``settle_ns`` (the worst of all 48 runs), the worst of each polarity, one
line per run, and ``excursion_v``, the deepest excursion of VOUT toward the
other rail. It fails the run when VIN has no second edge or VOUT is not in
its state before the pulse. The 50 ps step ceiling moved no settle time by
more than 17 ps against a 20 ps ceiling at ss_hot (scratch runs on
2026-12-22). The runs were 30 ns long until CI outgrew its time
(``doc/ci_time.rst``). The last edge comes by 7 ns, and in the 30 ns runs of
every corner no settle time exceeded 1.81 ns, so no case crossed the band
after 10 ns.

``xschem/tb_cmti.sch`` (deck ``build/benches/cmti.spice``, parameters vdd,
vfloat, slew, plateau, hsg_rise and wire) slews VSSH by 5 V at ``slew`` V/ns,
12 ns into each run, with VDDH vfloat above it and 1 fF on VOUT. Each history
is its own transient from an operating point in the state under test, found
with VX and VY held at their rails by ``.ic`` and no uic. Nodesets were used
at first, but the extracted block then settled on the latch's balance point
(VX = VY = 3.02 V) in low_rise_rest at fs_cold. The control section sets the history's
parameters with ``alterparam`` and ``reset``, so every history of a run sees
the same mismatch sample. HSG - VSSH sits at the plateau through the slews
that the switch makes (rising with VOUT high, falling with VOUT low) and
otherwise follows the commanded state 10 ns late with vfloat / 5 ns edges.

.. list-table:: Histories
   :header-rows: 1
   :widths: 22 12 10 56

   * - history
     - state
     - slew
     - before the slew
   * - high_rise_rest
     - S1
     - rising
     - at rest, HSG at the plateau
   * - high_rise_after
     - S1
     - rising
     - VIN low from 8 to 3 ns before the slew, HSG at the plateau
   * - high_fall_rest
     - S1
     - falling
     - at rest, HSG at VDDH
   * - high_fall_after
     - S1
     - falling
     - the same VIN pulse, HSG following it 10 ns late
   * - low_rise_rest
     - S0
     - rising
     - at rest, HSG at VSSH
   * - low_rise_after
     - S0
     - rising
     - VIN high from 8 to 3 ns before the slew, so both diodes have fired
   * - low_rise_window
     - S0
     - rising
     - HSG falls from VDDH to VSSH, ending 3 ns before the slew, so SEL has not released
   * - low_fall_rest
     - S0
     - falling
     - at rest, HSG at the plateau
   * - low_fall_after
     - S0
     - falling
     - the VIN pulse, HSG at the plateau
   * - select_late_rest
     - S1
     - rising
     - HSG ramps from VSSH to the plateau at hsg_rise (1 V/ns), the slew starts on arrival
   * - select_late_after
     - S1
     - rising
     - the VIN pulse and the same ramp
   * - rise_after_slew
     - S0
     - falling
     - HSG at the plateau, VIN rises 5 ns after the slew ends
   * - fall_after_slew
     - S1
     - falling
     - HSG at VDDH, VIN falls 5 ns after the slew ends

A history's margin is the closest approach of VOUT - VSSH to vfloat / 2 from
the start of the slew to 20 ns after its end. Each row's margin is the worst
of its histories (``margin_low_rise_v`` takes the rest, after and window
histories), ``margin_low_rise_both_fired_v`` is low_rise_after alone, and
``margin_high_rise_select_late_v`` is the worse of the two select-late
histories. The two delays run from VIN at vdd / 2 to VOUT - VSSH at vfloat /
2. The deck fails the run when a history does not start in its state, when
VOUT did not follow the VIN pulse at all, when SEL cannot be read, or when
a diode of an idle history has moved more than 20 mV from its operating point
where the history starts (the slew, or 8 ns before it for the select-late and
window histories). It prints each idle diode's Vsg, and each NMOS diode's
Vgs, there. An output that never follows the edge after a slew is given the
rest of the run (15.85 ns) as its delay, which reads past the limit. A VOUT
that followed the pulse but is not back in its state when the slew begins is
an upset, and its margin reads negative. This is how the doubled NM8 of
``doc/doubling.rst`` fails cmti_high_rise.

``interface_excursion_v`` is the largest rise of DS or DR above VDDH over all
histories. The devices of a layout's netlist cannot be named, so the bench
places a copy of each PMOS diode (the same W, L, fingers and the kit's drain
area for them), drives its drain and gate to the diode's drain-to-VDDH voltage
with its source and body on ground, and integrates the copy's drain junction
current over each slew window. ``forward_charge_fc`` is the largest sum of the
two over the histories.

Each history's waveforms are written to ``cmti_NAME.raw``. The bench's post
script, ``easel/stress.py``, reads them with the netlist that was simulated
(``cells.spice`` of the run, schematic or extracted) and prints
``drain_stress_margin_v`` (10.5 V less the worst thick-oxide drain-to-source
voltage, or the worst voltage of either diffusion past the gate in the
device's off direction) and ``gate_stress_margin_v`` (the lesser of 5.5 V
less the worst gate-to-diffusion voltage of a thick-oxide device in its on
direction and 1.95 V less the worst thin-oxide voltage between any two
terminals), each with the device, the pair,
the history and the time. It deletes the raw files once it has read them.
These ratings are the specification's. The kit's documentation (SkyWater
SKY130 PDK documentation, "Device Details", the 5.0V/10.5V and 1.8V NMOS and
PMOS FET sections, "Operating Voltages where SPICE models are valid") gives the
5.5 V gate and the 1.95 V thin-oxide figures, and a drain range of 11.0 V over
which the models hold.

The deck steps at most 100 ps (``ceiling``), a short form that keeps CI
within its time. It was 50 ps until then, and ``doc/ci_time.rst`` compares
the two on the extracted block at every corner. On the schematic at tt a
5 ps step moved no margin by more than 1 mV and the delays after the slew by
3 and 6 ps against 50 ps, and took 43.6 s against 7.1 s (scratch runs of the
deck on 2026-12-22).

``wire`` puts that many fF from DS and from DR to VSSL, through elements
placed on the block's inner nets. It is a study knob for the interface wires
that the schematic does not have, and every row runs with 0.

The benches' own tests (``tests/test_transfer_bench.py`` and
``tests/test_flip_bench.py``) run them against behavioural stand-ins. They
cover unequal delays, the worse history in both orders, delays of 2.48 and
2.52 ns, a shifter that never switches or switches the wrong way, a missing
SEL vector, a run with no data, a select that releases early, and the energy
of known currents against the hand figure.
``tests/test_cmti_bench.py`` runs the cmti deck on behavioural shifters: a
latch that flips or glitches on one slew case reads negative there and only
there, the worse history is taken in both orders, a diode that starts off its
operating point fails the run, figures just past each limit read as past it,
and a shifter without SEL, DS or NS fails. It also holds the junction copies
to the mirror diode's size and checks the forward charge against the diode
equation. ``tests/test_stress.py`` covers the post script.

Results on the extracted block
------------------------------

Every figure of this section comes from ``signoff run
signoff/level_shifter.toml`` on 2026-12-23, on the layout and benches of
commit 328e222 (PM3 and PM8 at twice the diode and the wider buffer NMOS, see
Sizing), on Magic's extraction of the block with wire capacitance and no wire
resistance (``parasitics = "c"``, see Wire resistance below), except where a
paragraph names another run. Its verdict was SIGNOFF PASS, and every binding
row is met at the seven corners that configuration runs. That run stepped
the cmti deck at 50 ps and ran each short-pulse and runt-then-edge case for
30 ns. CI now runs the cmti deck at 100 ps and those cases for 20 ns, and
``doc/ci_time.rst`` compares the two at every corner.

Between those corners a rising edge was seen lost. At fs, 125 C, VDDL 1.60 V
and vfloat 4.5 V, a crossing of the ranges that the corner list leaves out,
one of 40 mismatch samples was run with VIN from the kit's
sky130_fd_sc_hd__buf_4 on VDDL. The latch stood in S0 with HSG at VDDH, VIN
fell (a redundant reset) and rose 7 ns later. VOUT crossed half way after
more than 2.5 ns and then fell back while VIN stayed high, so the high-side
switch would stay off for the whole on-time. The unboosted set meets the
enabled reset pair while the reset side's PMOS diode is still recovering,
the set pulse ends with the latch near its midpoint, and the holding side
wins. None of the project's benches runs this crossing, mismatch on the
delays, or VIN from a logic gate. The case stands in ``signoff/pending`` as
``release1:open:lost_rise_fs_hot``.

.. list-table:: Transfer (ns, and pJ for the energy stretch row)
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12

   * - corner
     - rise, VSSH 0
     - rise, VSSH 5
     - fall, VSSH 0
     - fall, VSSH 5
     - energy, VSSH 0
     - energy, VSSH 5
   * - tt
     - 1.102
     - 0.687
     - 1.151
     - 0.842
     - 21.4
     - 24.9
   * - ss_hot
     - 1.655
     - 1.050
     - 1.740
     - 1.269
     - 14.2
     - 18.6
   * - ff_cold
     - 0.856
     - 0.503
     - 0.874
     - 0.627
     - 36.4
     - 38.6
   * - sf_hot
     - 1.256
     - 0.838
     - 1.383
     - 1.044
     - 17.4
     - 21.9
   * - fs_cold
     - 1.056
     - 0.588
     - 1.039
     - 0.713
     - 30.0
     - 31.4
   * - ss_hot_hv
     - 1.670
     - 0.947
     - 1.755
     - 1.150
     - 25.9
     - 31.0
   * - ss_cold_hv
     - 1.388
     - 0.826
     - 1.507
     - 1.041
     - 26.9
     - 30.7

The worst delay is now the falling edge at ss_hot_hv with VSSH at 0,
1.755 ns against the 2.5 ns row. The rising edge inside the select's release
window, which bound before at 2.132 ns (ss_hot, VSSH 0, with PM3 at the
diode's size and the narrower buffer NMOS), is 1.655 ns there. The extracted
pulses are 0.41 to 1.02 ns long (``doc/pulse_generator.rst``), about 2.8
times the schematic's, so the energy is 14.2 to 38.6 pJ and the stretch row
stays missed by 2.8 to 7.7 times. The doubled PMOS copies raised it by 1.3 to
5.0 pJ at each point against 12.9 to 33.6 pJ before, with the wider buffer NMOS.

The energy is counted over the transfer bench's window only, from 4 to
64 ns, which ends 19 ns after the falling edge. The block keeps drawing
current for microseconds after each edge, because a pulse leaves a PMOS
mirror diode below VDDH to recover through its own sub-uA current while its
copies hold the NMOS diode up and pull on the latch. That tail is left out,
so every energy figure of this note is a lower bound.

.. list-table:: CMTI at 50 V/ns, plateau 1.5 V (margins in V, delays in ns)
   :header-rows: 1
   :widths: 14 9 9 9 9 9 9 10 10

   * - corner
     - high rise
     - high fall
     - low rise
     - low fall
     - both fired
     - select late
     - rise after slew
     - fall after slew
   * - tt
     - 2.499
     - 2.499
     - 2.498
     - 2.499
     - 2.498
     - 2.499
     - 1.273
     - 1.286
   * - ss_hot
     - 2.248
     - 2.248
     - 2.248
     - 2.248
     - 2.248
     - 2.248
     - 1.876
     - 1.897
   * - ff_cold
     - 2.749
     - 2.749
     - 2.746
     - 2.749
     - 2.746
     - 2.749
     - 0.971
     - 0.968
   * - sf_hot
     - 2.248
     - 2.248
     - 2.247
     - 2.248
     - 2.247
     - 2.248
     - 1.369
     - 1.458
   * - fs_cold
     - 2.749
     - 2.749
     - 2.748
     - 2.749
     - 2.748
     - 2.749
     - 1.211
     - 1.186
   * - ss_hot_hv
     - 2.748
     - 2.748
     - 2.747
     - 2.749
     - 2.747
     - 2.748
     - 1.859
     - 1.902
   * - ss_cold_hv
     - 2.749
     - 2.749
     - 2.748
     - 2.749
     - 2.748
     - 2.749
     - 1.534
     - 1.617

The margins sit within 15 mV of vfloat / 2, so VOUT barely moves through any
slew, as on the schematic. At 200 V/ns (stretch rows) the least margin is
2.243 V. Over the 40 mismatch samples at tt the four margins stay between
2.4974 and 2.4989 V, with a spread of at most 0.14 mV between the least and
the greatest sample of a row. The delays after a falling slew are 1.876 ns
(rise) and 1.902 ns (fall, ss_hot_hv) at worst. The rising one was the
tightest cmti figure before the PMOS copies were doubled, 2.362 ns on this
extraction and 2.434 ns with wire resistance. A set 5 ns after the slew must
first pull DS back from VDDH, and it was 2.73 ns with the first cut of the new
generator, whose set pulse at ss_hot was 0.84 ns. The chains were lengthened
until it held (``doc/pulse_generator.rst``).

.. list-table:: Stress and interface (V)
   :header-rows: 1
   :widths: 16 14 14 18

   * - corner
     - drain stress
     - gate stress
     - drain above VDDH
   * - tt
     - 0.960
     - -0.115
     - -0.096
   * - ss_hot
     - 1.434
     - 0.107
     - -0.070
   * - ff_cold
     - 0.566
     - -0.586
     - -0.196
   * - sf_hot
     - 1.625
     - 0.159
     - -0.292
   * - fs_cold
     - 0.511
     - -0.601
     - -0.131
   * - ss_hot_hv
     - 0.468
     - -0.636
     - -0.110
   * - ss_cold_hv
     - 0.659
     - -0.612
     - -0.312

The drain stress row is held by the set pulldown MS, whose drain sits at VDDH
less the diode's Vsg while VSSH is parked at 5 V. The
gate stress stretch row is missed where vfloat is 5 V or more, through the
receiver's MN2, whose gate N1 overshoots VDDH as HSG rises (6.14 V gate to
source at ss_hot_hv), as on the schematic. The pulse generator's thin-oxide
devices also pass their 1.95 V rating at fs_cold, where VDDL is 1.95 V,
because node S1 of the set chain is kicked above VDDL when VIN rises
(``doc/pulse_generator.rst``). The row reads every device, and the
receiver's figure is the worse one and is the one printed. The stress rule
reads a thick device by polarity on both diffusions, because Magic lists the
two diffusions of a symmetric device in either order.

Short pulses
~~~~~~~~~~~~

Every pulse settles within the 2.5 ns of ``short_pulse_settle`` at every
corner and both VSSH values. The table gives the worst settle time of each
polarity over the bench's 12 widths, with the width (ns) and HSG level that
set it, from the ``signoff run`` of this section.

.. list-table:: Settle time after a pulse, the bench's 12 widths (ns)
   :header-rows: 1
   :widths: 14 20 20 20 20

   * - corner
     - high pulse, VSSH 0
     - low pulse, VSSH 0
     - high pulse, VSSH 5
     - low pulse, VSSH 5
   * - tt
     - 1.202 (2, VDDH)
     - 1.096 (2, VDDH)
     - 1.022 (0.5, VDDH)
     - 1.066 (0.5, VDDH)
   * - ss_hot
     - 1.803 (2, VDDH)
     - 1.583 (1.2, VDDH)
     - 1.499 (0.9, VDDH)
     - 1.594 (0.7, VDDH)
   * - ff_cold
     - 0.886 (1.5, VDDH)
     - 0.832 (2, VDDH)
     - 0.769 (0.3, VDDH)
     - 0.801 (0.3, VDDH)
   * - sf_hot
     - 1.411 (2, VDDH)
     - 1.326 (0.9, VDDH)
     - 1.229 (0.7, VDDH)
     - 1.272 (0.5, VDDH)
   * - fs_cold
     - 1.074 (2, VDDH)
     - 1.025 (2, VDDH)
     - 0.850 (0.3, VDDH)
     - 0.885 (0.3, VDDH)
   * - ss_hot_hv
     - 1.743 (2, VDDH)
     - 1.483 (2, VDDH)
     - 1.381 (0.7, VDDH)
     - 1.490 (0.7, VDDH)
   * - ss_cold_hv
     - 1.542 (2, VDDH)
     - 1.391 (2, VDDH)
     - 1.232 (0.7, VDDH)
     - 1.300 (0.7, VDDH)

With VSSH at 0 the high pulse of 2 ns binds, 1.803 ns at ss_hot: the reset
that ends it meets the set's doubled PMOS copies still decaying. Before the
copies were doubled, the low pulse from S1 bound everywhere, 2.031 ns at
ss_hot with VSSH 0 over the same 12 widths (CI run at commit ee84074). A full
sweep of 52 widths (10 ps steps from 0.04 to 0.30 ns, 50 ps steps from 0.35
to 1.5 ns, and 2 ns) ran on the block before the supply grid (2026-12-22) and
gave at most 2.038 ns, for a 0.8 ns low pulse at ss_hot. In that sweep pulses
of 0.30 ns and less settled within 1.70 ns at every corner, no width left VOUT
in the wrong state, and VOUT never left its band for high pulses up to
0.20 ns at ff_cold, 0.28 ns at tt and 0.40 ns at ss_hot, and for low pulses
up to 0.11, 0.15 and 0.23 ns. The full sweep was not run again on the grid
or on the present sizes.

The flip bench gives the same case with ideal gate pulses. With 0.84 ns
pulses at ss_hot and HSG at VDDH, a GS that follows a GR from S1 by 0.3, 0.5,
0.8, 1.0 and 1.3 ns reached VOUT in 0, 0, 1.610, 1.680 and 1.648 ns with VSSH
at 0, and in 0, 1.135, 1.445, 1.378 and 1.257 ns with VSSH at 5 (``signoff sim
signoff/level_shifter.toml flip --corner ss_hot --at vssh=0,5 --at
gap=0.3,0.5,0.8,1.0,1.3 --at width=0.84``, 2026-12-22, on the block before
the release clamps, not run again since). A zero means that VOUT never fell,
because the cut reset did not flip the latch.

Runt then edge
~~~~~~~~~~~~~~

A runt can pass a first pulse too short to flip the latch and then a full
second pulse, which is redundant, because the latch already stands where it
puts it. The edge that follows must then get past that pulse's decaying
diodes. The ``double_pulse`` bench (``xschem/tb_double_pulse.sch``) starts
from rest, moves VIN away for a runt of 0.15, 0.2 or 0.25 ns, brings it back,
and 0.6, 1 or 1.5 ns later moves it to the other level for good, for both
polarities with HSG held at either rail. Its row ``double_pulse_settle``
holds the time from that last edge to VOUT within 10 % of its rail to 2.5 ns
at every corner and both VSSH values. Each case is a transient of 20 ns. It
was 30 ns until CI outgrew its time (``doc/ci_time.rst``), and in the 30 ns
runs of every corner no settle time exceeded 2.13 ns after a last edge that
comes by 6.75 ns. Before the release clamps, a 0.2 ns
high runt from S0 and an edge 1.0 ns later settled 3.132 ns after that edge
at ss_hot, VSSH 0, HSG at VDDH (``signoff sim signoff/level_shifter.toml
double_pulse --corner ss_hot --at vssh=0``, 2026-12-22), and the row failed
at ss_hot, ss_hot_hv and sf_hot (``doc/design_review.rst``, DR-25).

.. list-table:: Settle time after a runt and an edge (ns, with runt, gap and HSG)
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - corner
     - high runt, VSSH 0
     - low runt, VSSH 0
     - high runt, VSSH 5
     - low runt, VSSH 5
   * - tt
     - 1.104 (0.15, 1, VDDH)
     - 1.212 (0.15, 1, VDDH)
     - 0.956 (0.25, 0.6, VDDH)
     - 0.986 (0.15, 0.6, VDDH)
   * - ss_hot
     - 1.912 (0.15, 1.5, VDDH)
     - 2.081 (0.15, 1, VDDH)
     - 1.498 (0.2, 0.6, VDDH)
     - 1.516 (0.2, 1, VDDH)
   * - ff_cold
     - 0.851 (0.15, 0.6, VDDH)
     - 0.908 (0.15, 0.6, VDDH)
     - 0.682 (0.25, 0.6, VDDH)
     - 0.743 (0.15, 0.6, VDDH)
   * - sf_hot
     - 1.411 (0.15, 0.6, VDDH)
     - 1.630 (0.15, 1, VDDH)
     - 1.274 (0.2, 0.6, VDDH)
     - 1.277 (0.15, 0.6, VDDH)
   * - fs_cold
     - 1.011 (0.2, 1.5, VDDH)
     - 1.060 (0.15, 1, VDDH)
     - 0.802 (0.2, 0.6, VDDH)
     - 0.858 (0.15, 0.6, VDDH)
   * - ss_hot_hv
     - 1.903 (0.15, 1.5, VDDH)
     - 2.122 (0.15, 1, VDDH)
     - 1.387 (0.2, 0.6, VDDH)
     - 1.394 (0.2, 1, VDDH)
   * - ss_cold_hv
     - 1.548 (0.15, 1.5, VDDH)
     - 1.697 (0.2, 1, VDDH)
     - 1.213 (0.25, 0.6, VDDH)
     - 1.239 (0.2, 1, VDDH)

The figures are from the ``signoff run`` of this section. The binding case is
now a low runt with HSG at VDDH: the runt's reset is too short to flip the
latch, its set is redundant, and the final reset is unboosted and meets that
set's decaying PMOS copies, which are twice as strong as before. The worst is
2.122 ns at ss_hot_hv and 2.081 ns at ss_hot, both with VSSH 0. With PM3 at
the diode's size and the narrower buffer NMOS, the high runt bound instead
(2.412 ns at ss_hot, a 0.15 ns runt that the generator swallows, so that the
last edge was a lone unboosted set from rest, DR-28), and with wire
resistance it reached 2.519 ns, past the row's 2.5 ns (DR-30). We compared the bench once with a second
simulation: a deck of our own with the same three edges on the block of
DR-25, stepped at 5 ps at most and read from its written waveform, gave
3.140 ns where the bench (50 ps ceiling) gave 3.132 ns.

A wider sweep ran outside CI on the netlists of the ``signoff run`` before
the supply grid, and was not run again on the grid or on the present sizes, with our own deck (50 ps ceiling, settle read from the written waveform): runts of
0.05 to 0.5 ns in 0.05 ns steps, gaps of 0.3, 0.45, 0.6, 0.8, 1, 1.25, 1.5
and 2 ns, both polarities and both HSG levels, at ss_hot, ss_hot_hv, sf_hot
and ss_cold_hv with VSSH 0 (1,280 runs, 2026-12-22). The worst was 2.372 ns
at ss_hot, for a 0.05 ns high runt and a 0.45 ns gap with HSG at VDDH, again
a lone unboosted set. The worst low runt was 1.913 ns, at ss_hot and
ss_hot_hv.

Wire resistance
~~~~~~~~~~~~~~~

The rows above run on Magic's extraction with wire capacitance and no wire
resistance. signoff's extraction with it (``parasitics = "rc"``) keeps every
resistor that Magic writes, and where the two differ the figure with wire
resistance is the one this datasheet trusts. Both are run on the same GDS.

The rc study at every corner is ``signoff sim`` on a copy of the
configuration made by ``sed 's/^parasitics = "c"$/parasitics = "rc"/'
signoff/level_shifter.toml``, with ``--samples 0``, one cmti history a run
(``--at only=N``) and one runt-then-edge case a run (``--at only=N``), on the
benches' own step ceilings. It ran twice: on the layout of commit 1664813 on
2026-12-22, and on the present sizes (commit f12e110, whose layout is that of
328e222) on 2026-12-23, six to eight runs at a time. Only the second is
tabled at every corner, and the first is quoted where it shows what changed. The
figures before the grid are ``signoff sim`` on an early draft of the
stand-in's configuration at ss_hot. The grid tries are ngspice runs of copies
of those ss_hot run decks, with the cells replaced by each layout's rc
extraction (``signoff run signoff/level_shifter_rc.toml --only pex``).

**Before the grid.** On the layout without a supply grid (commit 2172d8d) the
tub's capacitance to the substrate, 0.66 pF from VDDH to VSSL, is recharged
from VDDH on every slew (33 mA at 50 V/ns, 131 mA at 200 V/ns), and VDDH and
VSSH reached the cells only through the rings' 0.29 um met1 straps, the met1
ties between them and the wells. With wire resistance the output buffer's local VDDH lagged the
port, and at ss_hot the high-rise margin fell from 2.248 to 1.728 V at 50 V/ns
and from 2.241 to 1.197 V at 200 V/ns (high_rise_rest), and delay_rise at
VSSH 0 rose from 2.104 to 2.197 ns.

**The grid.** We tried four layouts of the met5 grid (``Layout`` above). Metal
over the cells adds capacitance to the signal nets under it, and that costs
delay, so each try was judged on both. The margins are the rest histories at
200 V/ns at ss_hot on rc, one history a run; the delay and the added
capacitance are from the c extraction (``signoff run ... --only pex`` and the
transfer deck of the ss_hot run at VSSH 0, rerun with ngspice).

.. list-table:: Grid tries at ss_hot
   :header-rows: 1
   :widths: 34 11 11 12 16

   * - layout
     - high rise, rc (V)
     - low fall, rc (V)
     - delay_rise, c (ns)
     - added on VX / VY, c (fF)
   * - no grid (2172d8d)
     - 1.197
     - not run
     - 2.104
     - 0 / 0
   * - met5 bars over every row, VSSH across the channel at 7 places (692e849)
     - 2.171
     - 2.184
     - 2.175
     - 5.5 / 6.1
   * - strips over every ring edge, VSSH across at the channel's ends
     - 2.083
     - 2.108
     - 2.161
     - 2.8 / 3.7
   * - the same without the strip along the NMOS mirror row's inner edge (1664813, drawn)
     - 2.062
     - 2.087
     - 2.132
     - 1.7 / 2.7
   * - the same with VSSH on the top row's NMOS ring sides only
     - 2.005
     - 1.931
     - 2.117
     - 0.7 / 0.7

The bars kept these two margins within about 3 % of c at 200 V/ns but cost
71 ps of delay_rise on c, and the delays are what wire resistance already
brings nearest their limits. The strip along the
NMOS mirror row's inner edge lay under the first two channel tracks and added
4.3 fF to NS and 1.5 fF to NR. Taking VSSH off the top row's NMOS edges cut
the delay by 15 ps more but dropped the low-fall margin 14 % below c, past the
10 % we aimed for. The drawn layout kept all four cmti cases within 8.1 % of
c at 200 V/ns at every corner in the study of 1664813, and within 5.3 % with
the present sizes (below), and cost 28 ps of delay_rise and 31 ps of
delay_rise_after_slew on c against the layout without a grid.

**The faster set edge.** On the layout of 1664813, with PM3 and PM8 at the
diode's size and the output buffer's first NMOS at W 1, the slowest edge with
wire resistance at ss_hot was an unboosted set, and the runt-then-edge row
was missed (DR-30 in ``doc/design_review.rst``, and Runt then edge below).
PM3 and PM8 are now twice the diode and that NMOS as wide as its PMOS
(Sizing, above). Every figure of the table is rc at ss_hot but the last
column, which is c on the same layout, from the ``signoff run`` of the CI
run of commit f12e110 (``doc/ci_time.rst``).

.. list-table:: Close edges with wire resistance at ss_hot, before and after (ns)
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - before, rc
     - after, rc
     - after, c
   * - delay_rise, VSSH 0
     - 2.216
     - 1.720
     - 1.655
   * - delay_fall, VSSH 0
     - 1.769
     - 1.833
     - 1.740
   * - delay_rise_after_slew
     - 2.434
     - 1.929
     - 1.876
   * - delay_fall_after_slew
     - 1.893
     - 1.980
     - 1.897
   * - short_pulse_settle, VSSH 0
     - 2.125 or more (six of its eight slowest cases on c)
     - 1.906 (2 ns high pulse, HSG at VDDH)
     - 1.803
   * - double_pulse_settle, VSSH 0
     - 2.519 (0.2 ns high runt, 1.5 ns gap, HSG at VDDH)
     - 2.159 (0.2 ns low runt, 1.5 ns gap, HSG at VDDH)
     - 2.081 (0.15 ns low runt, 1 ns gap, HSG at VDDH)

Before the change, the delays are the study of 1664813, and double_pulse is
its 36 cases on the rc netlist of that layout (12 copies of the deck,
2026-12-23). The same worst case read 2.5191 ns with ``signoff sim`` on
031881e, whose grid differs from 1664813's only where a gap is exactly m5.2.
The short_pulse figures are ngspice runs of copies of an ss_hot, VSSH 0
short_pulse run deck, each cut to one of the eight cases that settle slowest
on c, with the cells replaced by the rc extraction: before on the layout
before the change, where six of the eight finished and the worst was a
0.9 ns low pulse with HSG at VSSH (the other two were not rerun), and after
on the deck of the CI run of f12e110 and the study's rc extraction, all eight
(1.770 to 1.906 ns, 2026-12-23). After, the delays are the study, and
double_pulse is all 36 cases, one a run with ``only``, on the layout of
328e222, of which cases 19 to 24 (low runts with HSG at VDDH) read 2.10 to
2.16 ns and every other case at most 1.99 ns.

The set edges gain 0.5 ns and the runt-then-edge case 0.36 ns. The reset
edges lose 64 ps of delay_fall and 87 ps after a slew. The reset does not use
PM3, and the likely cost is the buffer NMOS's added gate capacitance on VY and
drain capacitance on YB, which we did not split apart. The reset side now
binds every delay at ss_hot on rc, and the slowest figure is the runt-then-edge
case, 2.159 ns, which the aim of 2.3 ns holds with 0.14 ns to spare.

Doubling PM3 and PM8 also doubles their overlap capacitance on the latch
nodes, through which a slew injects charge. On c at ss_hot and 200 V/ns, a capacitor of 0, 10, 20, 30 or
45 fF from DS or from DR to VSSL, in copies of the cmti run deck with the
extractions of 031881e and 328e222 (ngspice, 2026-12-23), upset the same
histories between the same steps on both layouts. high_rise_after failed
with the capacitor on DR between 20 and 30 fF, and low_rise_after with it on
DS between 10 and 20 fF. high_rise_after with 45 fF on DS read 1.894 V on the
old layout and 2.234 V on the new. The change therefore costs no imbalance
margin at these steps.

A longer interface wire adds capacitance to both pulldown drains. With the
cmti deck's own ``wire`` parameter (fF from each drain to VSSL), the rc study
at ss_hot and 50 V/ns read:

.. list-table:: Added interface wire, rc at ss_hot, 50 V/ns
   :header-rows: 1
   :widths: 22 26 26 26

   * - wire on each drain (fF)
     - delay_rise_after_slew (ns)
     - delay_fall_after_slew (ns)
     - drain above VDDH, those two histories (V)
   * - 0
     - 1.929
     - 1.980
     - 0.005
   * - 5
     - 2.197
     - 2.208
     - 0.464
   * - 7
     - 2.327
     - 2.337
     - 0.605
   * - 8
     - 2.394
     - 2.408
     - 0.668
   * - 10
     - 2.509
     - 2.545
     - 0.780

Before the change, 5 fF more on DS alone took delay_rise_after_slew past
2.5 ns. Now 5 fF on each drain leaves it 0.3 ns, and the delays after a slew
pass 2.5 ns between 8 and 10 fF on each drain, the fall first. In these two
histories the drain's rise above VDDH passes the 0.5 V of the
interface_excursion stretch row between 5 and 7 fF. On rc at ss_hot the
interface wires may therefore grow by about 5 fF a drain before a figure
moves past its row. The other histories were not run with ``wire``. The rows
run with ``wire`` = 0, and no row holds this.

**Every corner.** The rc study of the present sizes, with c in brackets. The
c figures are from the ``signoff run`` of the CI run of commit f12e110, on the
same layout. At every corner but ss_hot the cmti margins ran on the histories
just after an edge and the low-rise window (``only`` = 2, 4, 6, 7 and 9).
At ss_hot all 13 ran, and there the after histories are the least of their
kind, within 2 mV of the rest histories. The c figures are the rows, the
least over every history. The drain column is the largest rise of a pulldown
drain above VDDH, on rc over histories 2, 3, 4, 6, 7, 8 and 9 (3 and 8 are the
largest at ss_hot) and on c over all 13. A cmti history ran about 3 to
4 minutes on rc and a transfer run about 19 minutes, six to eight runs at a
time.

.. list-table:: Transfer with wire resistance, c in brackets (ns)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - rise, VSSH 0
     - rise, VSSH 5
     - fall, VSSH 0
     - fall, VSSH 5
   * - tt
     - 1.154 (1.102)
     - 0.750 (0.687)
     - 1.231 (1.151)
     - 0.926 (0.842)
   * - ss_hot
     - 1.720 (1.655)
     - 1.120 (1.050)
     - 1.833 (1.740)
     - 1.363 (1.269)
   * - ff_cold
     - 0.893 (0.856)
     - 0.561 (0.503)
     - 0.938 (0.874)
     - 0.703 (0.627)
   * - sf_hot
     - 1.314 (1.256)
     - 0.901 (0.838)
     - 1.467 (1.383)
     - 1.129 (1.044)
   * - fs_cold
     - 1.099 (1.056)
     - 0.651 (0.588)
     - 1.105 (1.039)
     - 0.796 (0.713)
   * - ss_hot_hv
     - 1.734 (1.670)
     - 1.015 (0.947)
     - 1.843 (1.755)
     - 1.242 (1.150)
   * - ss_cold_hv
     - 1.471 (1.388)
     - 0.906 (0.826)
     - 1.621 (1.507)
     - 1.150 (1.041)

.. list-table:: Delays after a slew at 50 V/ns with wire resistance, c in brackets (ns)
   :header-rows: 1
   :widths: 20 27 27 26

   * - corner
     - rise after slew
     - fall after slew
     - drain above VDDH, those two histories (V)
   * - tt
     - 1.314 (1.273)
     - 1.353 (1.286)
     - -0.028
   * - ss_hot
     - 1.929 (1.876)
     - 1.980 (1.897)
     - 0.005
   * - ff_cold
     - 1.008 (0.971)
     - 1.028 (0.968)
     - -0.132
   * - sf_hot
     - 1.419 (1.369)
     - 1.538 (1.458)
     - -0.205
   * - fs_cold
     - 1.250 (1.211)
     - 1.228 (1.186)
     - -0.072
   * - ss_hot_hv
     - 1.913 (1.859)
     - 1.978 (1.902)
     - -0.033
   * - ss_cold_hv
     - 1.606 (1.534)
     - 1.718 (1.617)
     - -0.249

.. list-table:: CMTI at 200 V/ns with wire resistance, c in brackets (V)
   :header-rows: 1
   :widths: 15 17 17 17 17 17

   * - corner
     - high rise
     - high fall
     - low rise
     - low fall
     - drain above VDDH
   * - tt
     - 2.386 (2.495)
     - 2.422 (2.496)
     - 2.400 (2.497)
     - 2.397 (2.495)
     - 0.188 (-0.099)
   * - ss_hot
     - 2.125 (2.243)
     - 2.174 (2.246)
     - 2.153 (2.246)
     - 2.132 (2.243)
     - 0.224 (-0.069)
   * - ff_cold
     - 2.637 (2.746)
     - 2.671 (2.746)
     - 2.649 (2.746)
     - 2.658 (2.746)
     - 0.085 (-0.196)
   * - sf_hot
     - 2.125 (2.243)
     - 2.171 (2.246)
     - 2.152 (2.246)
     - 2.134 (2.243)
     - 0.020 (-0.289)
   * - fs_cold
     - 2.644 (2.746)
     - 2.673 (2.747)
     - 2.648 (2.747)
     - 2.645 (2.746)
     - 0.146 (-0.129)
   * - ss_hot_hv
     - 2.629 (2.743)
     - 2.674 (2.746)
     - 2.653 (2.746)
     - 2.636 (2.744)
     - 0.187 (-0.113)
   * - ss_cold_hv
     - 2.643 (2.746)
     - 2.672 (2.747)
     - 2.653 (2.747)
     - 2.655 (2.746)
     - -0.031 (-0.310)

.. list-table:: Runt then edge with wire resistance: the slowest case on rc and on c (ns, with runt, gap and HSG)
   :header-rows: 1
   :widths: 14 22 21 22 21

   * - corner
     - VSSH 0, rc
     - VSSH 0, c
     - VSSH 5, rc
     - VSSH 5, c
   * - tt
     - 1.492 (low 0.15, 1, VDDH)
     - 1.212 (low 0.15, 1, VDDH)
     - 1.148 (low 0.15, 0.6, VDDH)
     - 0.986 (low 0.15, 0.6, VDDH)
   * - ss_hot
     - 2.159 (low 0.2, 1.5, VDDH)
     - 2.081 (low 0.15, 1, VDDH)
     - 1.646 (low 0.2, 1, VDDH)
     - 1.516 (low 0.2, 1, VDDH)
   * - ff_cold
     - 1.011 (low 0.15, 0.6, VDDH)
     - 0.908 (low 0.15, 0.6, VDDH)
     - 0.862 (low 0.2, 0.6, VDDH)
     - 0.743 (low 0.15, 0.6, VDDH)
   * - sf_hot
     - 1.687 (low 0.15, 1, VDDH)
     - 1.630 (low 0.15, 1, VDDH)
     - 1.367 (high 0.15, 0.6, VDDH)
     - 1.277 (low 0.15, 0.6, VDDH)
   * - fs_cold
     - 1.243 (low 0.15, 1, VDDH)
     - 1.060 (low 0.15, 1, VDDH)
     - 0.971 (low 0.15, 0.6, VDDH)
     - 0.858 (low 0.15, 0.6, VDDH)
   * - ss_hot_hv
     - 2.188 (low 0.2, 1.5, VDDH)
     - 2.122 (low 0.15, 1, VDDH)
     - 1.515 (low 0.2, 1, VDDH)
     - 1.394 (low 0.2, 1, VDDH)
   * - ss_cold_hv
     - 1.814 (low 0.2, 1, VDDH)
     - 1.697 (low 0.2, 1, VDDH)
     - 1.361 (low 0.25, 1, VDDH)
     - 1.239 (low 0.2, 1, VDDH)

With wire resistance every row of the transfer, cmti and double_pulse benches
holds at every corner on the runs above. The cmti margins at 200 V/ns stay
within 5.3 % of their c figures (8.1 % on the layout of 1664813), the worst
being high rise at ss_hot and at sf_hot (2.125 against 2.243 V), and the
pulldown drains rise at most 0.224 V above VDDH (ss_hot, 200 V/ns), under
the 0.5 V of the interface_excursion stretch row. Wire resistance adds 37 to
114 ps to every delay of the transfer bench and 37 to 101 ps to the delays
after a slew. The slowest figure with wire resistance at each corner is the
runt-then-edge case at tt (1.492 ns), ss_hot (2.159 ns), sf_hot (1.687 ns),
ss_hot_hv (2.188 ns) and ss_cold_hv (1.814 ns), and the delay after a slew
at ff_cold (fall, 1.028 ns) and fs_cold (rise, 1.250 ns). The slowest of all
is 2.188 ns, at ss_hot_hv with VSSH 0, under the 2.3 ns we aimed for.

The runt table ran, at each corner and VSSH but ss_hot with VSSH 0, the three
cases that settle slowest on c (from ``signoff sim signoff/level_shifter.toml
double_pulse --at vssh=0,5`` at each corner, 2026-12-23), one a run. Wire
resistance can reorder the cases: at ss_hot with VSSH 0, where all 36 ran,
the slowest on rc was the second slowest on c, and at tt the 0.15 ns runts
moved by 0.24 to 0.28 ns against about 0.1 ns for the others, so a case
outside the three may be slower on rc at another corner. The short_pulse rows
ran with wire resistance only at ss_hot with VSSH 0 (above).

**Runt then edge before the change.** On the layout of 1664813, the
double_pulse deck of that CI run at ss_hot with VSSH 0, rerun with ngspice on
the rc netlist, its 36 cases split over 12 copies of the deck (2026-12-23),
gave 2.519 ns for a 0.2 ns high runt, a 1.5 ns gap and HSG at VDDH, past the
2.5 ns of double_pulse_settle, against 2.349 ns for the same case on c. The
0.15 ns runt read 2.500 ns. In copies of the rc netlist with every resistor
under 1 kohm set to 1 mohm, the case read 2.472 ns with that done on VDDL and
VSSL and 2.474 ns with it done on the signal nets. The copy with it done on
VDDH and VSSH had not finished after about five minutes and was stopped. No
one part of the wiring held the 170 ps, so the repair was the faster set
edge above (DR-30).

On the layout of 1664813, what was left between rc and c, 4.8 to 8.1 % of
the margin at 200 V/ns, was bounded with copies of the rc netlist, on
high_rise_after at ss_hot and 200 V/ns (ngspice on the first study's run
deck, 2026-12-23). As extracted it read 2.060 V, and on c 2.242 V. With
every resistor of 1 kohm or more set to 1 ohm, which makes the well and tap meshes ideal and leaves the
metal as extracted, it read 2.239 V. With every resistor under 1 kohm set to
10 mohm, which makes the metal ideal and leaves the wells, it read 2.242 V.
The loss is therefore the drop of the tub's displacement current along the
metal between the cells and the ports: ideal metal removes it, and so do
ideal wells, which then carry that current beside the metal. The met5 grid is
a small part of that metal (about 0.4 ohm from the VDDH pin on the frame's
bottom side to its top, at met5's 29 mohm a square), so what limits
the grid is what it does not replace, the rings' 0.29 um straps and the
cells' own met1 and met2 ties, which we infer but did not split apart.

**The stand-in in CI.** ``signoff/level_shifter_rc.toml`` holds the block on
signoff's rc extraction at ss_hot, in CI beside the main run, with rows of our
own at the specification's limits: delay_rise at VSSH 0, the four binding cmti
cases at 50 V/ns, each on the history just after an edge (the one that wire
resistance moved most at ss_hot on the layout of 1664813, by 34 to 44 mV,
although the rest history was never more than 0.5 mV behind it),
delay_rise_after_slew, and the runt-then-edge case that is slowest with wire
resistance at ss_hot, a 0.2 ns low runt, a 1.5 ns gap and HSG at VDDH (case
24 of the double_pulse deck, ``only`` = 24). Every row runs a short form of its
bench with a 100 ps step ceiling (``ceiling`` in the transfer, cmti and
double_pulse decks). The stand-in does not hold delay_fall_after_slew, which
is now the slower delay after a slew at ss_hot (1.980 ns), or the
runt-then-edge case at ss_hot_hv, 29 ps slower than at ss_hot.

.. list-table:: The stand-in's short form against the full form, rc at ss_hot
   :header-rows: 1
   :widths: 40 20 20

   * - row
     - short form
     - full form
   * - rc_delay_rise (ns)
     - 1.736
     - 1.720
   * - rc_cmti_high_rise, high_rise_after (V)
     - 2.223
     - 2.222
   * - rc_cmti_high_fall, high_fall_after (V)
     - 2.231
     - 2.232
   * - rc_cmti_low_rise, low_rise_after (V)
     - 2.225
     - 2.224
   * - rc_cmti_low_fall, low_fall_after (V)
     - 2.229
     - 2.226
   * - rc_delay_rise_after_slew (ns)
     - 1.967
     - 1.929
   * - rc_double_pulse_settle (ns)
     - 2.214
     - 2.159

The short form reads delay_rise 16 ps long, the delay after a slew 37 ps long
and the runt-then-edge case 55 ps long, and every margin within 3 mV of the
full form. Each delay errs long, and the longest is 0.29 ns inside its limit.
The short form is the first column of ``signoff run
signoff/level_shifter_rc.toml`` in the 2-core CI run of commit 9a4ee75
(``doc/ci_time.rst``), the full form the study. Before that commit the last
two rows ran the benches' own 50 ps ceiling and read 1.929 and 2.159 ns in
the CI run of f12e110, as the study does.

**Where the time goes.** One history at ss_hot was rerun from its run deck
with ngspice 45 and ``rusage all`` after the transient, on one thread, while
other runs shared the machine (2026-12-22 and 23): high_rise_after at 50 V/ns
on the layout of 1664813 unless a row says otherwise. The KLU and pivrel rows ran
high_rise_rest on the layouts named.

.. list-table:: One cmti history, one thread
   :header-rows: 1
   :widths: 36 10 14 14 14

   * - netlist and option
     - steps
     - Newton iterations
     - analysis (s)
     - factoring (s)
   * - c
     - 698
     - 1,698
     - 2.2
     - 0.3
   * - rc
     - 697
     - 1,734
     - 120.8
     - 97.2
   * - rc, 100 ps ceiling
     - 379
     - 996
     - 62.5
     - 50.8
   * - rc of the first and the bars layouts, ``.options klu``
     - stopped
     -
     -
     -
   * - rc of the bars layout, ``.options pivrel=1e-2``
     - 697
     - 1,435
     - 106.1 (106.5 without)
     - 83.6
   * - rc at 200 V/ns
     - 702
     - 1,750
     - 141.9
     - 113.7
   * - rc at 200 V/ns, resistors above 1 Mohm left out
     - 702
     - 1,750
     - 98.4 (margin unchanged)
     - 77.8
   * - rc at 200 V/ns, resistors above 10 kohm left out
     - 702
     - 1,749
     - 47.6 (margin 3.4 mV lower)
     - 35.1

The step count is the same with and without wire resistance, because the
deck's 50 ps ceiling sets it. What grows is each step: about 56 times the
time, four fifths of it in factoring the circuit matrix. The rc meshes are
dense. The 584 nodes of VSSH have a median of 55 resistors each and up to
147, and 11,435 of the 31,064 resistors are above 1 Mohm, up to 1e15 ohm.
ngspice's default solver here is Sparse 1.3. Its KLU solver, the field's
choice for large linear networks, stopped with "Timestep too small" 23 ps into
the run on the first layout's rc netlist and 61 ps into it on the bars
layout's; the spread of the resistors over 16 decades may be why,
but we did not trace it. pivrel changed nothing. A higher ceiling halves the
time, and the stand-in uses it. Leaving out the 11,435 resistors above
1 Mohm cut a third of the time and moved nothing, and leaving out those
above 10 kohm cut two thirds and moved the margin by 3.4 mV, but either is
a netlist of our own and not signoff's extraction, so the stand-in does not
use it. On the layout side, the grid's stacks and
strips add resistors: the bars layout had 31,265 with stacks at least 3 um
apart and 29,640 with 6 um, and the layout without a grid 25,518. The present
layout's rc netlist holds 31,635, of which 11,343 are above 1 Mohm. We did not
try a layout with fewer well tiles. The whole row set on rc, about 33 hours
of one core, cannot fit CI, so the block stays on c at every corner and
``release1:view:rc_extraction`` stays open.

Results on the schematic
------------------------

Made by the ``delay_rise/schematic`` and ``delay_fall/schematic`` items of
``signoff run signoff/level_shifter.toml`` on 2026-12-22, with the cells
netlisted in the kit's full device format (diffusion areas and perimeters, so
every drain and source has its junction). Delays are in ns and energy in pJ.
Every delay row is met, with 0.991 ns the worst (the set inside the release
window, ss_hot, VSSH 0). The junctions slowed every edge by about 10 % against
the first netlists, which left them out.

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
     - 0.565
     - 0.709
     - 0.446
     - 0.434
     - 0.709
     - 9.9
   * - tt
     - 5
     - 0.357
     - 0.419
     - 0.334
     - 0.329
     - 0.419
     - 13.0
   * - ss_hot
     - 0
     - 0.818
     - 0.991
     - 0.651
     - 0.626
     - 0.991
     - 6.8
   * - ss_hot
     - 5
     - 0.519
     - 0.593
     - 0.476
     - 0.467
     - 0.593
     - 9.3
   * - ff_cold
     - 0
     - 0.440
     - 0.578
     - 0.342
     - 0.334
     - 0.578
     - 17.8
   * - ff_cold
     - 5
     - 0.275
     - 0.329
     - 0.257
     - 0.254
     - 0.329
     - 20.9
   * - sf_hot
     - 0
     - 0.658
     - 0.804
     - 0.545
     - 0.528
     - 0.804
     - 8.1
   * - sf_hot
     - 5
     - 0.453
     - 0.512
     - 0.415
     - 0.410
     - 0.512
     - 11.1
   * - fs_cold
     - 0
     - 0.516
     - 0.673
     - 0.388
     - 0.378
     - 0.673
     - 15.9
   * - fs_cold
     - 5
     - 0.307
     - 0.366
     - 0.280
     - 0.277
     - 0.366
     - 19.0
   * - ss_hot_hv
     - 0
     - 0.799
     - 0.968
     - 0.642
     - 0.620
     - 0.968
     - 12.6
   * - ss_hot_hv
     - 5
     - 0.473
     - 0.533
     - 0.429
     - 0.423
     - 0.533
     - 16.5
   * - ss_cold_hv
     - 0
     - 0.656
     - 0.817
     - 0.546
     - 0.534
     - 0.817
     - 13.6
   * - ss_cold_hv
     - 5
     - 0.396
     - 0.448
     - 0.380
     - 0.376
     - 0.448
     - 17.2

The delay fall is the worse of B and D, which is B at every corner. VSSH at 0
is the slow case. At VSSH 5 the pulldown drain sits near 7 V, where the
device's impact-ionisation current adds to its channel current (0.97 mA
drain current at Vds 7 V and tt against 0.50 mA at 5 V, in a DC run of one
pulldown), so those edges are faster and cost more.

Pulse width and flip
--------------------

With the pulldown held on for 20 ns (``signoff sim signoff/level_shifter.toml
flip --schematic -j 4 --samples 0 --at vssh=0,5 --at width=20``, 2026-12-22,
full device format) the latch flips at every corner and both VSSH values. The
slowest are 0.742 ns (set) and 0.530 ns (reset) at ss_hot with VSSH at 0.

The shortest ideal gate pulse that flips the latch on both unboosted edges
came from the same bench with ``--at vssh=0 --at width=0.12,0.14,...,0.32``
(11 widths, 2026-12-22). With the first netlists every corner flipped at
0.10 ns with VSSH at 5, so only VSSH 0 was run again.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - corner
     - shortest (ns)
     - schematic pulse (ns)
     - extracted pulse (ns)
     - flip charge (pC)
   * - tt
     - 0.20
     - 0.231
     - 0.586
     - 0.101
   * - ss_hot
     - 0.28
     - 0.361
     - 0.945
     - 0.083
   * - ff_cold
     - 0.14
     - 0.165
     - 0.396
     - 0.102
   * - sf_hot
     - 0.20
     - 0.300
     - 0.773
     - 0.080
   * - fs_cold
     - 0.18
     - 0.187
     - 0.466
     - 0.104
   * - ss_hot_hv
     - 0.28
     - 0.361
     - 0.945
     - 0.083
   * - ss_cold_hv
     - 0.26
     - 0.307
     - 0.830
     - 0.094

The pulse columns are the shorter of the generator's set and reset widths, the
schematic one from ``signoff sim signoff/level_shifter.toml pulse --schematic
-j 4 --samples 0`` (2026-12-22) and the extracted one from
``doc/pulse_generator.rst``. The flip charge is the shortest width times the
pulldown current at Vds = 5 V. On the schematic the margin is thin, 1.04 at
fs_cold to 1.50 at sf_hot, taken as the generator's width over the shortest.
The extracted pulses are 2.6 to 3.9 times the shortest width.

The pulse-width windows in ``signoff/level_shifter.toml`` come from these
charges: the least charge is 1.5 times the largest flip charge (fs_cold,
0.104 pC, the same as with the first netlists), 0.156 pC, and the most is the
energy row's 5 pJ / (5 V + 2 vfloat). The junctions moved the shortest widths
by 20 ps at five corners but left the binding charge where it was, so the
windows stand, and the extracted widths stay inside every window.

CMTI on the schematic
---------------------

Made by ``signoff run signoff/level_shifter.toml`` on 2026-12-22 (the
``ROW/schematic`` items). Every binding CMTI row, both delays after a slew and
the drain stress row are met at all seven corners. The margins are in V, and
vfloat / 2 is the largest a margin can be, so the schematic loses at most
6 mV to any slew.

.. list-table:: 50 V/ns, plateau 1.5 V
   :header-rows: 1
   :widths: 12 8 8 8 8 8 8 9 9 8 8 8

   * - corner
     - high rise
     - high fall
     - low rise
     - low fall
     - both fired
     - select late
     - rise after slew (ns)
     - fall after slew (ns)
     - drain stress
     - gate stress
     - excursion
   * - tt
     - 2.500
     - 2.500
     - 2.495
     - 2.500
     - 2.495
     - 2.497
     - 0.690
     - 0.493
     - 0.930
     - -0.287
     - -0.003
   * - ss_hot
     - 2.250
     - 2.250
     - 2.245
     - 2.250
     - 2.245
     - 2.247
     - 1.024
     - 0.713
     - 1.399
     - 0.164
     - 0.015
   * - ff_cold
     - 2.750
     - 2.750
     - 2.744
     - 2.750
     - 2.744
     - 2.747
     - 0.546
     - 0.369
     - 0.557
     - -0.752
     - -0.117
   * - sf_hot
     - 2.250
     - 2.250
     - 2.245
     - 2.250
     - 2.245
     - 2.248
     - 0.805
     - 0.569
     - 1.587
     - 0.185
     - -0.204
   * - fs_cold
     - 2.750
     - 2.750
     - 2.744
     - 2.750
     - 2.744
     - 2.745
     - 0.646
     - 0.435
     - 0.483
     - -0.753
     - -0.036
   * - ss_hot_hv
     - 2.750
     - 2.750
     - 2.744
     - 2.750
     - 2.744
     - 2.745
     - 0.982
     - 0.699
     - 0.433
     - -0.817
     - -0.036
   * - ss_cold_hv
     - 2.750
     - 2.750
     - 2.745
     - 2.750
     - 2.745
     - 2.747
     - 0.813
     - 0.601
     - 0.617
     - -0.783
     - -0.218

The low-rise histories lose the most, and the worst of them is always
low_rise_after, where both diodes fired 3 to 8 ns before the slew. At 200 V/ns
every margin is within 1 mV of its 50 V/ns figure. The forward charge is zero
to within 0.1 aC at every corner, because no pulldown drain rises more than
15 mV above VDDH.

Over the 40 mismatch samples at tt (50 V/ns) the margins spread by less than
1 mV: 2.4996 to 2.4997 V (high rise), 2.4999 V (high fall), 2.4943 to
2.4947 V (low rise and both fired), 2.4999 V (low fall) and 2.4970 to
2.4976 V (select late). The delays after a slew ran from 0.675 to 0.710 ns
(rise) and 0.482 to 0.501 ns (fall), and the drain stress margin from 0.911 to
0.942 V.

- The drain stress margin is the diode's Vsg at rest. With VSSH at 5 V, the
  idle reset pulldown's drain sits at VDDH less that Vsg, and its gate is at
  VSSL. The worst is 0.433 V at ss_hot_hv, where VDDH is 10.5 V.
- The gate stress row (stretch) is missed at five corners. At ss_hot_hv,
  ff_cold, fs_cold and ss_cold_hv vfloat is 5.5 V, which is the thick-oxide
  gate rating itself. On top of that, N1 of the HSG receiver rises up to
  0.8 V above VDDH while HSG rises at 1 V/ns. The HSG edge couples into N1
  through the gate-drain overlap of MN1 (W 72 um), and only the PMOS drain
  junctions on N1 clamp it, so MN2 sees 6.3 V from gate to source. At tt the
  same overshoot gives 5.79 V. The thin-oxide devices of the pulse generator
  reach 1.79 to 1.82 V at VDDL 1.60 V, and at the 1.95 V corners the supply
  alone takes them to their rating.

Sensitivity to the interface wires
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic has no wires. DS and DR carry 1.5 fF to the static side (the
pulldown's drain junction and its gate overlap, from the hand check below)
against about 30 fF of mirror gates to VDDH, so a rising slew kicks the diode's
Vsg by only 0.4 V and its copies stay in weak inversion. The layout adds the
two interface wires from the pulldowns to the tub. ``signoff sim
signoff/level_shifter.toml cmti --schematic -j 7 --samples 0 --at slew=50
--at wire=0,2,4,6,8`` (2026-12-22) put wire fF from each drain to VSSL:

.. list-table:: Worst over the seven corners, 50 V/ns
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - wire (fF)
     - select late (V)
     - rise after slew (ns)
     - fall after slew (ns)
     - excursion (V)
   * - 0
     - 2.247 (ss_hot)
     - 1.024 (ss_hot)
     - 0.713 (ss_hot)
     - 0.015 (ss_hot)
   * - 2
     - 2.244 (ss_hot)
     - 1.170 (ss_hot)
     - 0.815 (ss_hot)
     - 0.424 (ss_hot)
   * - 4
     - 2.074 (ss_hot)
     - 1.379 (ss_hot)
     - no flip (ss_cold_hv)
     - 0.665 (ss_hot)
   * - 6
     - -2.277 (fs_cold)
     - no flip (fs_cold, ss_cold_hv)
     - no flip (tt, fs_cold, ss_cold_hv)
     - 0.859 (ss_hot)
   * - 8
     - -2.760 (ss_cold_hv)
     - no flip (fs_cold, ss_cold_hv)
     - no flip (five corners), 2.83 (ss_hot_hv)
     - 0.992 (tt)

Every other margin stays above 2.2 V up to 8 fF. Two failures set the budget.

- After a falling slew the drains sit 0.4 to 0.9 V above VDDH, and the next
  pulse must first pull its drain back down through the mirror gates. The
  schematic's pulses are 0.15 to 0.33 ns, which is not enough past 4 fF at
  ss_cold_hv. The extracted pulses are 2.6 to 4.3 times longer, so this
  failure belongs to the short schematic pulses as much as to the wire.
- With the select late, S1 meets the slew with the reset pair enabled and SEL
  switching just after the slew. In a scratch run at ss_hot with 6 fF (from
  the ``wire`` deck above, waveforms kept), VY had reached only 3.96 V of
  4.5 V when the slew started, 3 ns after the set edge, because the reset
  diode that fired 8 ns before still drove NM8 against the latch. When SEL
  then switched, the MUX outputs VA and VB swapped sides and shared their
  charge with VX and VY. VY fell to 1.62 V, VOUT glitched to VSSH, and the
  latch recovered within 2 ns.

Every row held at every corner with 2 fF, and one failed with 4 fF (3 fF was
not run). We take 2 fF of wire on each interface net as the layout's budget,
with both nets matched, and the extracted block will show the real figure. If the
layout needs more, the crowbar through the decaying diode is the first thing
to cut, since it both weakens the latch just after an edge and costs energy.
Halving or quartering the NMOS extra copies (NM4, NM9) did not help at 6 fF in
scratch runs at ss_hot and fs_cold.

Hand checks
~~~~~~~~~~~

``tests/test_cmti_hand.py`` runs three checks on the schematic cells.

- Pulldown drain displacement current at tt, 50 V/ns, rising slew from rest:
  67.84 uA at its peak against C times dv/dt = 1.482 fF x 45.74 V/ns =
  67.77 uA. C is the pulldown's overlap (1.134 fF) and drain junction
  (0.348 fF) at the drain voltage of the peak. The test holds them within
  10 %.
- Mirrored peak at the same point: OUT1 carries 0.3115 uA, against the
  diode's DC current of 0.3050 uA at its kicked Vsg of 0.758 V (0.358 V at
  rest), within 25 %. The copy's own gate-drain overlap carries -4.4 uA while
  Vsg climbs, 14 times the channel copy and of the opposite sense, which the
  divider model leaves out.
- Forward charge at ss_hot with wire = 6: the junction copies read 10.28 and
  10.60 fC against 10.18 and 10.49 fC in the real set and reset diodes,
  within 5 %.

The review's figures for DR-4 (6 fF drain node, 47 uA idle copy) do not match
this schematic, whose drain node is 1.5 fF and whose idle copy peaks at
0.31 uA. The extracted block will give the comparison that the review's
figures were made for.

Extracted estimate
~~~~~~~~~~~~~~~~~~

Before the block was laid out, a scratch netlist that replaced every cell
subcircuit with the cell's own extracted netlist (cell parasitics, no wires
between cells) gave delays after a slew of 2.03 and 1.46 ns at ss_hot. The first
laid-out block gave 2.275 and 1.482 ns there, so the wires between the cells
added 0.25 ns to the rising edge and almost nothing to the falling one.

Energy
------

Every corner misses the 5 pJ stretch row, by 1.4 to 4.2 times (6.8 to
20.9 pJ, over the transfer bench's window and therefore a lower bound, see
Results on the extracted block). The hand figure
of the energy budget, (VDDH above ground + 2 vfloat) times the pulse charge
(the feed is 2:1 here), gives about 1.4 pJ at tt with VSSH 0 (0.43 mA for
0.22 ns, 15 V). With the first netlists, which had no junctions, the bench
read 9.6 pJ at that point (9.9 pJ now), half of 19.3 pJ over both edges,
which split as follows, from measures added to a copy of that run:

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

- A rising edge 7 ns after a redundant reset was seen lost at fs, 125 C,
  VDDL 1.60 V and vfloat 4.5 V, in one of 40 mismatch samples with VIN from a
  kit buffer (``release1:open:lost_rise_fs_hot``, Results on the extracted
  block).
- The block is signed off on the extraction without wire resistance, because
  the one with it cannot be simulated within CI's time (Wire resistance
  above). ``release1:view:rc_extraction`` in ``signoff/pending`` holds this,
  and the rc stand-in holds delay_rise, delay_rise_after_slew, the four
  cmti cases and the slowest runt-then-edge case with wire resistance at
  ss_hot in CI.
- The energy stretch row is missed at every corner (14.2 to 38.6 pJ over the
  bench's window, a lower bound).
- The gate stress stretch row is missed at five corners, through the
  receiver's N1 overshoot and the 5.5 V supply itself. The present pulse
  generator's thin-oxide devices exceed their 1.95 V rating at fs_cold
  through node S1.
- With wire resistance the slowest figure is the runt-then-edge case,
  2.188 ns at ss_hot_hv and 2.159 ns at ss_hot, and the delays after a slew
  keep 0.52 ns to their limit at ss_hot. About 5 fF more interface wire on
  each drain takes the drains' rise above VDDH past the 0.5 V of the
  interface_excursion stretch row, and 8 to 10 fF takes the delays after a
  slew past 2.5 ns (rc, ss_hot, Wire resistance above).
- With wire resistance the runt-then-edge cases ran only c's three slowest
  at each corner and VSSH but ss_hot with VSSH 0, and the short_pulse rows
  only their eight slowest cases at ss_hot with VSSH 0.
