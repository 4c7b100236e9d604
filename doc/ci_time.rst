CI time
=======

CI must end within 60 minutes on a 2-core machine, and we aim for 45. Each
ngspice run uses one thread (``set num_threads=1`` in the [spice] init of
``signoff/level_shifter.toml``), and signoff shares the cores between runs.

Runs
----

The run count follows from the configuration: a row is run at each of the
seven corners and at each value of its ``at`` table, and a row with
``samples`` adds that many runs at tt. Rows of one bench at the same point
share a run.

.. list-table::
   :header-rows: 1
   :widths: 16 44 12 28

   * - bench
     - runs
     - count
     - one run, one thread
   * - hsg
     - 7 corners and 40 mismatch samples
     - 47
     - not timed here
   * - pulse
     - 7 corners
     - 7
     - 3.0 s at tt (schematic)
   * - transfer
     - 7 corners at VSSH 0 and 5, on the schematic
     - 14
     - 9.6 s at tt, 10.3 s at ss_hot (schematic)
   * - flip
     - none, it has no rows
     - 0
     -
   * - cmti
     - 7 corners at 50 V/ns and at 200 V/ns, and 40 mismatch samples at tt and 50 V/ns, on the schematic
     - 54
     - 12.3 s at tt, 7.8 s at ss_hot (schematic, 13 histories, post script included)
   * - all
     -
     - 122
     -

The transfer times were taken with ``signoff sim signoff/level_shifter.toml
transfer --schematic -j 1 --samples 0 --corner CORNER --at vssh=0`` on
2026-12-22, and the cmti times with ``signoff sim signoff/level_shifter.toml
cmti --schematic -j 1 --samples 0 --corner CORNER --at slew=50``, while other
work shared the machine. They include the model loading. Every row of the
cmti bench at one slew rate shares one run, so the select-late row carries no
``hsg_rise`` in its ``at`` table (the deck's default is the row's 1 V/ns) and
adds no runs.

The block is now laid out, and its transfer and cmti rows run on its
extracted netlist. The transfer bench now steps at most 20 ps (``tran 5p 100n
0 20p``), which gave every delay of the extracted ss_hot run within 2 ps of
the 5 ps ceiling it had before, in 40 s against 119 s (ngspice on copies of
the run deck, 2026-12-22). The cmti deck kept its 50 ps step, because a 100
or 500 ps ceiling moved delay_rise_after_slew by 27 or 35 ps at ss_hot.

.. list-table:: One extracted cmti run at ss_hot, one thread
   :header-rows: 1
   :widths: 34 22 44

   * - extraction
     - time
     - run
   * - C, no wire resistance (signed off)
     - 45.7 s
     - the run deck of ``signoff sim ... cmti --corner ss_hot``, rerun with
       ngspice while two other decks ran
   * - RC, first layout
     - 17 min 12 s
     - ``signoff sim signoff/level_shifter.toml cmti --corner ss_hot -j 1``
       with ``parasitics = "rc"``, with little else on the machine
   * - RC, final layout
     - 21 min 48 s
     - the same with ``build/rc_study.toml``, while six other runs shared
       the machine

The RC netlist holds 23,796 resistors, most of them in dense meshes on the
supplies and wells, and the solver's time per step grows with them. At 17
minutes a run, the block's 68 transfer and cmti runs and the fault's 7 would
take over 10 hours on 2 cores, so the block is signed off on the C extraction
and ``release1:view:rc_extraction`` stays open (``doc/mux_level_shifter.rst``).

Steps
-----

The first two columns were made on 2026-12-22 on a fresh clone of main taken
once the transfer and flip benches and their tests were in, before the notes,
with an empty HOME. The 2-core run was ``taskset -c 0,1 bash .ci/run`` (the
whole of CI, with the virtual environment and the build). The 8-core run was
``make check`` after ``rm -rf build``, on all eight cores of the same machine.
The last column is ``taskset -c 0,1 bash .ci/run`` again on a fresh clone
once the cmti bench was in, with an empty HOME, on 2026-12-22. Another
sizing job ran on the machine during the first half of that run, so it may
have shared cores 0 and 1. Times are wall-clock seconds.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - step
     - 2 cores, 68 runs
     - 8 cores, 68 runs
     - 2 cores, 122 runs
   * - pytest
     - 21.7 (137 tests)
     - 30.4 (137 tests)
     - 48.2 (192 tests)
   * - signoff drc
     - 19
     - 12
     - 13
   * - signoff lvs
     - 13
     - 3
     - 14
   * - signoff pex
     - 13
     - 3
     - 14
   * - signoff spec
     - 479
     - 153
     - 716
   * - signoff faults
     - 10
     - 9
     - 12
   * - whole run
     - 531.6 (.ci/run)
     - 203.7 (make check)
     - 795 (.ci/run)

The spec step takes nine tenths of the time, and the 54 cmti runs added 237 s
of it on 2 cores, 8.8 s of a core each. CI now takes 13.3 minutes on 2 cores.

Once the block is extracted, its 68 transfer and cmti runs move onto the
extracted netlist. At the stand-in's 5.2 times the schematic they would take
about 21 minutes on 2 cores in place of about 5, which puts CI near
30 minutes before the block's own DRC, LVS, rc extraction and the
doubled-mirror fault. The stand-in has no wires and no wire resistance, so
the real figure will be higher. If one extracted cmti run takes more than
about 60 s, the 45-minute target is missed, and the first place to cut is the
12 ns that each history spends at rest before its slew, not a history.
