Design review
=============

This table holds the findings from readings of the plan for the MUX-driven
level shifter against its specification (``signoff/level_shifter.limits.toml``).
Each row gives the failing case with its key numbers, the severity, the fix
that the plan now carries (or the reason for none) and the test or run that
covers it. Findings made by more than one reading are merged, and the severity
is as the readings judged it. The figures in the first table come from quick
device-level ngspice runs, with no layout and no extraction.

The library primitives, every cell, the block's schematic
(``xschem/mux_level_shifter.sch``) and its layout, with the transfer and cmti
benches, exist so far, and the block's rows are judged on its extracted
netlist. A row whose covering bench, row or run does not exist yet says so,
and names what will cover it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 16 34 8 24 18

   * - id
     - title
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The turn-on slew is benched in its easiest state
     - On a turn-on slew HSG sits on the Miller plateau 1.5 to 3 V above
       VSSH, and a select tripping at 2.25 to 2.5 V read it as low, so the
       reset pair worked against S1. The smallest latch differential fell from
       4.53 V (HSG at VDDH) to 1.79 V at tt and 0.94 V at ss_hot.
     - serious
     - The bench holds HSG at VSSH plus a 1.5 V plateau through the slews
       that the switch makes, and drives HSG from the delayed state, never
       from VOUT. The HSG receiver is buffered, with hysteresis and a rising
       threshold below 1.5 V at every corner.
     - The receiver's own rows hsg_rise_threshold, hsg_fall_threshold and
       hsg_hysteresis, each at every corner and over 40 mismatch samples, on
       the bench ``xschem/tb_hsg_receiver.sch`` (see ``doc/hsg_receiver.rst``).
       The cmti bench (``xschem/tb_cmti.sch``) holds HSG at the plateau
       through the turn-on and turn-off slews and drives it from the delayed
       state otherwise. The cmti_high_rise and cmti_low_fall rows run on the
       extracted block in ``signoff run``.
   * - DR-2
     - The latch was sized small to catch the doubled-mirror fault
     - The plan made the latch as small as the CMTI rows allow so that the
       fault could be caught. That puts the clean weak case near upset on
       purpose, which the specification forbids.
     - serious
     - The latch is sized for the rows with margin and for least energy, and
       the fault is planted as it comes.
     - The sizing record in ``doc/mux_level_shifter.rst`` and the
       doubled_mirror ``[[fault]]``, which is caught by cmti_high_rise
       (``doc/doubling.rst``).
   * - DR-3
     - Doubling a mirror does not double the injection
     - In the weak case at tt, doubling PM3 from W 10 to W 20 lowered the VY
       charge from 24.9 to 18.2 fC, because the extra gate loads the diode
       node. With a minimum latch, doubling PM3, PM4, NM3 or NM4 still left a
       differential of at least 1.04 V at sf_hot.
     - serious
     - All eight single doublings are simulated against the extracted block
       before the fault is written, and the device and row are taken from
       that table (NM8 against cmti_high_rise first). If none fails, the fault
       stays as a listed miss with its margins.
     - The doubling table in ``doc/doubling.rst``. NM8 doubled fails
       cmti_high_rise at three corners, and the doubled_mirror ``[[fault]]``
       plants it and is caught in ``signoff run``.
   * - DR-4
     - The noise model was C times dv/dt per mirror copy
     - The drain node is about 6 fF, and the 5 V step divides with the mirror
       gate capacitance to VDDH. One mirrored copy peaked at 47 uA with an
       idle diode and 170 to 190 uA after a recent pulse, not 0.3 to 0.5 mA,
       and the weak-case charge was largest at ff_cold (43 fC against 22 fC
       at ss_hot).
     - serious
     - The noise section uses the divider model. Hand checks compare C times
       dv/dt with the drain displacement current only, and the mirrored peak
       with the diode current at its pre-slew Vsg plus the kick. The 40
       mismatch samples also run at the extreme corners.
     - ``tests/test_cmti_hand.py``: the pulldown drain current against
       C times dv/dt, and the mirrored peak against the diode's DC current
       at its kicked Vsg, at tt on the schematic cells (both within a few
       percent, see ``doc/mux_level_shifter.rst``). Not built yet:
       release1:study:corner_mismatch.
   * - DR-5
     - The cmti bench slewed on the most favourable history
     - A slew soon after the setting edge finds the side that fired last
       still holding its state through a conducting diode. The VY charge was
       7.1 fC 10 ns after a reset and 25.7 fC with both diodes idle, which is
       the real dead-time case.
     - serious
     - Each slew case runs long after the last edge (idle) and just after
       one, and the row takes the worse.
     - Every cmti row takes the worse of a run from an operating point and a
       run just after a VIN pulse (``xschem/tb_cmti.sch``), and
       ``tests/test_cmti_bench.py`` holds the bench to the worse history in
       both orders.
   * - DR-6
     - Fault runs could not probe inner nets
     - Under a layout fault signoff probes only nets labelled in the top
       cell. VX, VY and the pulldown drains were unlabelled, so the fault run
       would stop on "no such vector" and count as no catch.
     - serious
     - VX, VY, VA, VB, the pulldown drains and the NMOS diode nodes carry
       text labels in the top cell.
     - The doubled_mirror ``[[fault]]`` run of ``signoff run``, which reads
       VOUT, VX, VY, SEL, DS, DR, NS and NR in the faulted copy, and
       ``tests/test_block.py``, which finds each inner label on its metal and
       not on a pin.
   * - DR-7
     - The pulldown drain forward-biases into the n-well on a falling slew
     - At tt on a falling slew the drain rose 0.76 V above VDDH at 50 and
       200 V/ns and pushed 0.16 to 0.66 mA peak (about 13 fC) into the n-well
       for more than 5 ns. No row covered the node, and the extracted netlist
       has no parasitic PNP.
     - serious
     - The benches print the excursion and the forward charge, and a stretch
       row holds the excursion to 0.5 V. The delay rows are repeated 5 ns
       after a falling slew, and the study compares a hand calculation of the
       PNP current with a bench that adds the kit's PNP.
     - The delay_rise_after_slew, delay_fall_after_slew and
       interface_excursion rows, and the forward charge that the cmti bench
       prints, run on the schematic. Not built yet: the substrate PNP
       study.
   * - DR-8
     - The stress rows could not fail
     - The bench holds VDDH at or below 10.5 V and the idle drain rests
       0.6 V below it, so pulldown_vds passed by construction (9.84 to 9.88 V
       at the 5.5 V corners). float_overshoot allowed 0.5 V above VDDH, which
       puts 6.0 V on a gate at vfloat 5.5 V.
     - serious
     - A post script of our own takes the worst instantaneous terminal
       voltages of every device from the run and the schematic connections.
       The drain margin is binding and the gate margin is a stretch row,
       because the supplies reach the gate ratings at the high corners. The
       low-side corners are 1.60 and 1.95 V, the kit's thin-oxide
       characterisation points.
     - drain_stress (binding), gate_stress and the 200 V/ns stress rows
       (stretch), from the cmti bench's post script ``easel/stress.py``, run
       on the schematic, and ``tests/test_stress.py``.
   * - DR-9
     - Energy sign and budget
     - ngspice counts a source's current into its + node, so the integral of
       V times I is negative and would meet a max by its sign alone. The
       plan's own figures give 4.5 to 7.5 pJ at tt with VSSH at 5 V, against
       the 5 pJ stretch row.
     - minor
     - Energy is the integral of minus V times I, checked once against the
       hand figure. The pulse is as short as the slow corners allow, and a
       miss is printed with its best figure.
     - The energy stretch row, run on the schematic by ``signoff run``
       (missed at every corner, 6.5 to 20.7 pJ over the bench's window, a
       lower bound, see
       ``doc/mux_level_shifter.rst``), and
       ``tests/test_transfer_bench.py::test_energy_matches_the_drawn_charge``,
       which holds the bench's figure to the hand formula within 3 % at VSSH
       0 and 5.
   * - DR-10
     - The CI time budget rested on a guess
     - Model loading takes 6 to 7 s per ngspice run and the extracted block
       about 50 s a run. 65 MUX runs and 20 PTAC runs then take about 31
       minutes on 2 cores before DRC, LVS, extraction, the fault copy, the
       build and the tests.
     - minor
     - The budget counts runs and steps. The PTAC rows run in CI only when the
       measured time leaves room, and the first whole-block issue measures
       one extracted run and every CI step.
     - The CI time table in ``doc/ci_time.rst``, with the run count taken
       from the configuration, one extracted cmti run timed on one thread at
       ss_hot with and without wire resistance, and every CI step timed on
       8 and 2 cores.
   * - DR-11
     - Dummies next to a drain are not shorted
     - In the pattern "DABBAD" the diffusion next to each dummy is the drain
       of A, so the tied-off dummy is a real device from the rail to that
       drain, which netgen does not drop.
     - minor
     - Every dummy stands next to a source that it shares ("DAABBAAD"), and
       the array generator refuses a pattern that breaks this.
     - ``tests/test_array.py`` and the LVS of pmos_mirror_group in
       ``signoff run``.
   * - DR-12
     - The PTAC cannot share the MUX benches
     - The PTAC has no HSG, and a figure name belongs to one bench.
     - minor
     - The transfer_ptac and cmti_ptac decks are built from the same xschem
       benches and have their own rows.
     - Not built yet: the PTAC rows.

Second reading
--------------

A second reading of the plan found three more cases from the plan's own
figures, with nothing simulated. Their rows and corners are written in
``signoff/level_shifter.toml``. Their benches now exist, and the rows are held
on the schematic until the block is laid out.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 7 22 14 8

   * - id
     - title
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C-1
     - The just-after-an-edge run fires only the diode that protects the state
     - With output low, HSG low and VSSH rising, one falling VIN edge fires
       only the reset diode, so the doubled set side injects 2 x 50 uA against
       the 190 uA that holds S0, which is easier than the idle run. A 5 ns VIN
       pulse ending 3 ns before the slew fires both diodes and gives about
       2 x 170 uA against 190 uA, a net upset current of about 150 uA, three
       times that of the idle run.
     - serious
     - The just-after-an-edge run applies a short VIN pulse, with both edges
       3 to 10 ns before the slew and ending in the state under test, so that
       both mirror diodes have fired. The worst margin is kept.
     - The project row cmti_low_rise_both_fired (the low_rise_after history of
       the cmti bench), also taken into cmti_low_rise.
     - Built. The row runs on the extracted block.
   * - C-2
     - The weakest pulldown is never tried against the strongest latch
     - VDDL (1.60 to 1.95 V) and vfloat (4.5 to 5.5 V) are independent, but
       every corner pairs low with low and high with high. At ss with VDDL
       1.60 V and vfloat 5.5 V the signal current stays about 0.25 mA, while
       the latch NMOS holding VY carries about 1.5 times its current at 4.5 V
       and the nodes swing 22 % further, so a latch that flips with 1.3 times
       margin at ss_hot does not flip and VOUT stays wrong until the next edge
       of that sense.
     - serious
     - Two corners, ss_hot_hv and ss_cold_hv (ss, VDDL 1.60 V, vfloat
       5.5 V, at 125 and -40 C), are added to the sizing corners and to
       ``signoff/level_shifter.toml``, so that every row must hold there. The
       transfer and after-slew delay benches are run at both before layout.
     - The delay rows (delay_rise, delay_fall, delay_rise_after_slew and
       delay_fall_after_slew) at ss_hot_hv and ss_cold_hv.
     - Built. The transfer and cmti benches run at both corners on the
       schematic, and every delay row holds there.
   * - C-3
     - The cmti bench lets the HSG receiver settle at the plateau
     - At turn-on HSG rises from VSSH to 1.5 V and the slew starts on
       arrival. With a receiver threshold of 1.3 V and HSG rising at 1 V/ns,
       the receiver, select buffers, MUX and switches have 0.2 ns with at most
       0.2 V of overdrive at ss_hot, against 0.3 ns allowed for the output
       buffer alone, so the 100 ps slew arrives with the select still low or
       changing and cmti_high_rise prints a margin that turn-on does not have.
     - serious
     - The cmti bench ramps HSG from VSSH to the plateau at the fastest gate
       rise, taken as 1 V/ns (deck parameter hsg_rise), and starts the slew on
       arrival. The receiver-to-switch delay
       gets a budget, and the margin must hold with the select late.
     - The project row cmti_high_rise_select_late (the select_late_rest and
       select_late_after histories of the cmti bench, with hsg_rise 1 V/ns).
     - Built. The row runs on the extracted block. The receiver's extracted delay
       from threshold to settled selects is 0.72 to 1.31 ns over the corners
       (``doc/hsg_receiver.rst``), so the select does arrive late on a 1 V/ns
       gate rise, and on the schematic SEL is still near VSSH when the slew
       starts.

Review of the block step
------------------------

Before the block was joined, one more reading was given the requirements, the
plan and the cells as built, and hunted all three kinds of failure across the
block step with schematic-level ngspice decks of its own. Its five findings
and the fixes that the plan now carries are below. The sizing runs of the
fixes are in ``doc/mux_level_shifter.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 16 32 8 22 16

   * - id
     - title
     - failing case
     - severity
     - fix
     - covered by
   * - DR-13
     - At VSSH = 0 the PMOS diode starves the pulldown
     - The W 4, L 1 diode needs 3.7 V of Vsg at tt, so with VSSH at 0 the
       pulldown drain sits at 1.28 V and the current falls from 0.56 to
       0.39 mA (0.34 to 0.22 mA at ss, 125 C). With the reset pulldown held
       on for 20 ns the latch did not flip at five corners.
     - serious
     - The diode is W 4, L 0.5. At vfloat 4.5 V and VSSH 0 its drain sits at
       1.52 V or more at every corner, about three times the pulldown's Vdsat.
     - The flip bench with ``width=20`` at all seven corners and both VSSH
       values (every case flips), and the ``delay_rise/schematic`` and
       ``delay_fall/schematic`` items at VSSH 0 and 5 (met, 0.991 ns worst).
       After extraction: delay_rise and delay_fall, still pending.
   * - DR-14
     - An unboosted edge needs more charge than the pulse windows allow
     - With the old latch (W 2, L 0.5) the unboosted reset did not flip at
       VSSH 5 at six of seven corners with the extracted widths.
     - serious
     - The latch NMOS are L 2, the feed to the NMOS diode is 2:1 and the NMOS
       copies 4:1, sized against every reset edge and a set edge inside the
       release window. The windows were derived again from the flip charge
       of the new sizes (least charge 0.156 pC).
     - Edges B, C and D of the transfer bench (all unboosted) in the
       schematic items, and the flip bench's width sweep, which sets the
       window derivation in ``signoff/level_shifter.toml``.
   * - DR-15
     - The mirror groups cannot hold the extra devices behind rail-side
       switches
     - PM4, PM9, NM4 and NM9 need their sources on P5, P10, N5 and N10, and
       the mirror generator gave every output the rail.
     - serious
     - ``easel/mirror.py`` takes a source net per output and draws that
       output in an island of its own with its own dummies. Both mirror cells
       have the port S2 and stay signed off alone.
     - ``tests/test_mirror.py`` (the own source on its own net, its dummies,
       the refusals), the LVS of both mirror cells in ``signoff run``. The
       block's LVS needs its layout.
   * - DR-16
     - The idle history cannot be reached by waiting
     - The diode's Vsg was still 0.65 V 1.28 us after a pulse against 0.61 V
       at DC, so a bench that waits slews on a diode that is partly on.
     - serious
     - Every idle case starts from an operating point in the state under
       test, and the bench fails a run whose Vsg at the slew is more than
       20 mV off. The transfer bench already starts from an operating point
       (``.ic`` on VX and VY, no uic).
     - The cmti bench checks both PMOS diodes and both NMOS diodes of every
       idle history and fails the run past 20 mV, and
       ``tests/test_cmti_bench.py`` has two cases that start off their
       operating point and must fail.
   * - DR-17
     - The CI budget assumed one thread
     - ngspice runs two threads unless told, and nothing set it.
     - minor
     - ``set num_threads=1`` through the [spice] init of
       ``signoff/level_shifter.toml``. The run count is taken from the
       configuration.
     - ``signoff/level_shifter.toml`` and the CI time table in
       ``doc/ci_time.rst``, with the extracted cmti run timed on one thread.
   * - DR-18
     - The plan's wire-resistance extraction cannot run in CI
     - With ``parasitics = "rc"`` Magic meshes the wells and supplies of the
       block into 23,796 resistors (12,318 on VSSH among 532 nodes), and one
       cmti run took 17 min 12 s on one thread at ss_hot, against the plan's
       80 s.
     - serious
     - The block is signed off on the extraction without wire resistance
       (45.7 s a run), and the worst corner is run with wire resistance as a
       study. The item stays open as a tool row. Later the supply grid cut
       what wire resistance takes from the margins, and a stand-in holds the
       block on the rc extraction at ss_hot in CI: delay_rise,
       delay_rise_after_slew and the four cmti cases, each on its history
       that wire resistance moves most.
     - ``release1:view:rc_extraction`` in ``signoff/pending``,
       ``signoff/level_shifter_rc.toml``, and the rc study at every corner in
       ``doc/mux_level_shifter.rst`` (Wire resistance).

Short pulses and close edges
----------------------------

The landed block lost the second edge of short input pulses and answered a
set that closely followed a reset too late. Both fail the delay row for an
input pulse of any width, so the plan now gates them with a row of our own
(``short_pulse_settle``). When the repair was planned, one fresh reading was
given the specification, the plan and a note of the intended changes (two
edge detectors with chains of their own, an NMOS interlock between the NMOS
diodes, the short-pulse bench), with the landed cells' netlists and the
block's extracted netlist. It ran about 1,400 ngspice runs of its own on
copies of that netlist, with its own schematic of the new generator and
lumped capacitors for its wiring. The first layout trials of the generator
ran while it worked, and its findings went into the final sizes. Its
findings are DR-20 to DR-24. DR-25 was found afterwards by a probe on the
flip bench, and DR-26 by the fault run.

The repair of DR-25 adds a release clamp to each NMOS diode. Before it was
drawn, one fresh reading was given the specification, the plan and a note of
the change with the sizes tried, and the extracted netlists of the block. It
added the clamps as devices to copies of that netlist and ran about 1,100
cases, each with and without them: single pulses, runt-then-edge cases,
the cmti deck at 50 V/ns at every corner, slews after close edges, a drain
imbalance at 200 V/ns and 10 mismatch samples at tt, all with VSSH at 0. It
did not run VSSH at 5, the cmti deck at 200 V/ns, power-up from mid-rail or
the rc extraction. Its findings are DR-27 and DR-28.

The repair of DR-30 changes two sizes (PM3 and PM8 at twice the diode, and
the output buffer's first NMOS) and adds no device, clamp or pulse width, so
no fresh reading was made of it. Its cost is on the reset side, which now
binds the runt-then-edge row: with the PMOS copy doubled, a redundant set
leaves twice the decaying current on VY when a reset follows it.

.. list-table::
   :header-rows: 1
   :widths: 6 16 34 8 24 18

   * - id
     - title
     - failing case
     - severity
     - fix
     - covered by
   * - DR-19
     - A short input pulse loses its second edge
     - Landed block, VSSH 0, HSG low, a high VIN pulse of 0.3 ns at tt and
       0.6 ns at ss_hot left VOUT at VDDH with VIN low, and a 0.2 ns low pulse
       at ss_hot left it low with VIN high. The set pulse started from VIN,
       while the reset waited for the pulse to pass the shared chain to D3.
     - serious
     - Each gate has an edge detector and chain of its own, re-armed through
       fast edges by the opposite edge of VIN (``doc/pulse_generator.rst``).
     - ``short_pulse_settle`` on the extracted block, every corner, VSSH 0
       and 5.
   * - DR-20
     - The split chains still passed a first pulse alone
     - The reading's own schematic of the split chains (old NAND and MN0
       sizes) fired GS up to 0.46 ns wide with no GR for high pulses of 0.14
       to 0.24 ns at ss_hot, and alone at every corner in a band of 0.08 to
       0.24 ns. On the block VOUT then stayed opposite to VIN. The re-arm had
       to swing VINB through MN0 and R1 past its threshold, while the first
       pulse ended slowly through the NAND's 0.84 um input PMOS.
     - serious
     - MN0 is 2.52/0.15. The first stage of each chain is a NAND of its input
       and the other gate's output, so a SETB pulse re-arms the reset chain
       directly and RESETB the set chain. On the extracted generator, on a
       10 ps grid from 0.04 to 0.40 ns at six corners, no first pulse fires
       without its second but a 7 ps sliver at fs_cold.
     - The generator sweep of ``doc/pulse_generator.rst``, and
       ``short_pulse_settle``.
   * - DR-21
     - A set shortly after a reset reached VOUT late
     - Landed block, ss_hot, VSSH 0, output high, HSG at VDDH, a low VIN
       pulse of 0.4 ns: 2.92 ns from VIN's rise to VOUT. The set lands
       unboosted while the reset diode's decaying current is copied through
       NM8 and NM9. The reading found that the interlock alone brings 3.08 ns
       (old generator, 0.3 ns) to 2.56 ns only, and the two changes together
       to 1.86 ns at most.
     - serious
     - Each NMOS mirror group has an output MF at half the diode current,
       drawn onto the other group's diode, so a firing side turns off the
       other side's NMOS copies at once. It lands with the new generator.
     - ``short_pulse_settle``, the flip bench's ``delay_set_after_reset_ns``
       (GR then GS 0.3 to 1.3 ns later, from S1).
   * - DR-22
     - The short-pulse grid stepped over the failing bands
     - The bands of DR-20 were about 30 ps wide, so any 0.1 ns grid missed
       one corner's band, and a CI list around the corners' own pulse widths
       (0.3 to 0.8 ns) missed them all.
     - serious
     - CI runs 12 widths, with 40 ps steps over the re-arm band (0.06 to
       0.22 ns) and the widths where the full sweep found each corner's
       slowest settle. The sweeps run outside CI, the generator on a
       10 ps grid from 0.04 to 0.40 ns and the block on a 10 ps grid from
       0.04 to 0.30 ns and a 50 ps grid from 0.35 to 1.5 ns, with 2 ns.
     - The width list of ``xschem/tb_short_pulse.sch`` and the sweeps in
       ``doc/mux_level_shifter.rst``.
   * - DR-23
     - Holding HSG at one level hid a failing pulse
     - tt, VSSH 0, a low pulse of 0.12 ns from S1 with HSG at VSSH (a pulse
       inside HSG's lag after a set) left VOUT low in the reading's runs,
       while every low pulse with HSG at VDDH passed.
     - serious
     - Every width runs for both polarities at both HSG levels.
     - ``short_pulse_settle`` (the bench's four cases).
   * - DR-24
     - The settle figure read zero for deep glitches
     - A VOUT that dipped from 4.5 to 2.70 V and came back read 0 against a
       vfloat / 2 threshold, and nothing watched for a flip after the
       window.
     - minor
     - VOUT has left its state once it passes 10 % of vfloat from VIN's rail,
       the settle time runs to the last crossing of that level, every run
       watches 23 ns after the last edge and a VOUT that ends outside the
       band reads past the limit. The deepest excursion is printed as
       ``excursion_v``.
     - ``tests/test_short_pulse_bench.py``.
   * - DR-25
     - A set after a redundant reset is slow or lost
     - Flip bench on the extracted cells, ss_hot, VSSH 0, HSG at VDDH, the
       latch already in S0, GR for the whole gap then GS 0.84 ns wide:
       2.35 ns from GS to VOUT with GS 0.3 ns after GR, 2.95 ns at 0.5 ns,
       and no flip at 0.8 to 1.3 ns. On the block of the short-pulse repair
       at ss_hot, VSSH 0, HSG at VDDH, a 0.2 ns high runt from S0 followed by
       a high edge 1.0 ns later settled 3.132 ns after that edge
       (``double_pulse`` bench). The runt's set is too short to flip the
       latch and its reset is full. GS then starts as GR ends, the reset
       PMOS diode DR recovers slowly (3.3 V, 1 ns after GR), and its feed ME
       holds NR near 1.0 V for several ns, so NM8 and NM9 hold VY down.
     - serious
     - Each NMOS group has a release clamp MG (W 0.84, L 0.5) from its diode
       to VSSH, with its gate on the latch node that stands where the
       group's pulse would put it (VY for NS, VX for NR). A real edge meets
       its clamp off, and a redundant pulse meets it on. The same case now
       settles in 2.306 ns, with the latch PMOS of DR-28. Tried and dropped
       on the extracted netlist: a PMOS interlock between DS and DR (2.93 to
       3.33 ns, and slower single pulses), MF doubled (2.98 ns), MF larger
       on the set side only (edges lost), and a PMOS pull-up on each PMOS
       diode gated by the far latch node (2.58 to 2.73 ns, but the set after
       a real reset slowed to 2.73 ns, because the pull-up cut the firing
       side's own tail while the latch was mid-flip).
     - ``double_pulse_settle``, every corner, VSSH 0 and 5.
   * - DR-26
     - The doubled-mirror fault escaped every cmti row
     - With the interlock, the fault copy with NM8 doubled kept every
       cmti_high_rise margin within 5 mV of the clean block's, so the fault
       run reported no catch.
     - minor
     - The fault's row is ``short_pulse_settle``, which the copy fails with
       3.091 ns at ss_hot, VSSH 0 (clean block 2.365 ns). The plan's fault
       table names a CMTI row, and the row now comes from simulation as the
       plan's doubling method asks.
     - The ``doubled_mirror`` [[fault]] of ``signoff/level_shifter.toml``
       and ``doc/doubling.rst``.
   * - DR-27
     - The clamps switch off the interlock after a flip
     - From the reading of the release clamps, on the extracted netlist with
       the clamps added as devices: ss_hot, S1, HSG at VSSH, a 0.6 ns low
       VIN pulse, then VSSH rising at 200 V/ns 5 ns after the last edge,
       with extra capacitance from DR to VSSL. The block without clamps
       kept its state up to 15 fF and glitched at 17 fF, and with the clamps
       it held 9 fF and flipped at 12 fF. The mirror case (S0, a high pulse, the
       capacitance on DS) fell the same way. After a flip the newly clamped
       diode sits at 0 V, so its MF no longer drains the other diode, whose
       tail then pulls the high latch node down by up to 0.21 V for several
       ns. With no added capacitance every margin moved by less than 1 mV,
       at rest the tolerance did not move, and no row fails.
     - minor
     - None yet. The reading suggests taking MF's gate from a node that the
       clamp does not touch (a small PMOS output into a diode of its own).
       The wider latch PMOS of DR-28 was not run on this case.
     - Not covered by a row. The imbalance sweep of
       ``release1:study:cmti_sweep`` must run this history.
   * - DR-28
     - An unboosted set from rest stood at the limit
     - ss_hot, VSSH 0, HSG at VDDH, S0, a runt of 0.05 to 0.15 ns that the
       generator swallows whole and a high edge 1.25 to 2.5 ns after it: 2.44
       to 2.45 ns from that edge to the 90 % band with or without the
       clamps, on the netlist of the reading. On the laid-out block with the
       clamps' wiring (3.7 fF more on VY) it was 2.537 ns. The transfer
       bench reads this set at VOUT's half swing only.
     - serious
     - The latch PMOS MP1 and MP2 are W 2.52 (4 fingers of 0.63), up from
       1.68, so that the latch finishes a flip that the pulse has started.
       On the laid-out block the case now settles in 2.376 ns at ss_hot,
       VSSH 0, and delay_rise there fell from 2.207 to 2.104 ns, while
       delay_fall rose from 1.610 to 1.657 ns.
     - ``double_pulse_settle`` (its swallowed-runt cases).
   * - DR-29
     - The doubled-mirror fault escapes every row again
     - With the release clamps and the wider latch PMOS, the fault copy with
       NM8 doubled gave 2.365 ns on ``short_pulse_settle_ss_hot`` (clean
       2.016 ns). None of the eight doublings, run on the clean block's
       netlist at ss_hot, failed the short-pulse, runt-then-edge or cmti rows.
     - minor
     - A listed miss, with its margins in ``doc/doubling.rst``. The fault runs
       in every CI run and stands in ``signoff/pending``, because no row
       catches it and its patch no longer builds with the supply grid. The
       design is not weakened to catch it.
     - The ``doubled_mirror`` [[fault]] of ``signoff/level_shifter.toml``.
   * - DR-30
     - With wire resistance an unboosted set after a runt settles late
     - Found by a probe after the supply grid: the double_pulse deck of a CI
       run at ss_hot, VSSH 0, rerun with ngspice on the rc netlist of the
       same layout. A 0.2 ns high runt, a 1.5 ns gap and HSG at VDDH settle
       in 2.519 ns (0.15 ns runt: 2.500 ns), against 2.349 ns on the
       extraction without wire resistance, where the worst case is
       2.412 ns. The grid's metal over the signal nets added 36 ps of that
       on the extraction without wire resistance.
     - serious
     - In copies of the rc netlist, ideal VDDL and VSSL metal gave 2.472 ns
       and ideal signal metal 2.474 ns, so no one part of the wiring held it.
       The time went into the latch's finish: VOUT follows VY, which a set
       lifts through the 1:1 PMOS copy PM3 while NM3 pulls VX down with 8I,
       so VY crossed half swing 0.65 ns after VX. PM3 and PM8 are now twice
       the diode (W 8, 8 fingers), and the output buffer's first NMOS and its
       dummy are W 2 (were 1), so YB falls earlier on the rising VY. With
       wire resistance the same case now settles in 1.991 ns, and the
       slowest of the 36 cases at ss_hot, VSSH 0, is a 0.2 ns low runt with a
       1.5 ns gap and HSG at VDDH, 2.159 ns, a reset after a redundant set.
       Over every corner the rc study's slowest case is 2.188 ns
       (ss_hot_hv, VSSH 0).
     - ``rc_double_pulse_settle`` in ``signoff/level_shifter_rc.toml`` (that
       case, on rc at ss_hot, in CI, in a short form with a 100 ps step
       ceiling that reads 2.214 ns), ``double_pulse_settle`` on the
       extraction without wire resistance at every corner, and the rc study
       in ``doc/mux_level_shifter.rst`` (Wire resistance).
   * - DR-31
     - Lost rise at fs hot, low VDDL
     - One of 40 mismatch samples at fs, 125 C, VDDL 1.60 V, vfloat 4.5 V,
       VIN from a kit buffer, loses a rise 7 ns after a redundant reset.
     - serious
     - None yet.
     - ``release1:open:lost_rise_fs_hot``
