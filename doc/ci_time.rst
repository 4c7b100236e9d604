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
     - 7 corners and 40 mismatch samples, on the receiver's extraction
     - 47
     - 14.9 s at ss_hot with a 100 ns ceiling, 3.3 s with 500 ns
   * - pulse
     - 7 corners, on the pulse generator's extraction
     - 7
     - 3.0 s at tt (schematic)
   * - transfer
     - 7 corners at VSSH 0 and 5, on the block's extraction
     - 14
     - 40 s at ss_hot
   * - flip
     - none, it has no rows
     - 0
     -
   * - cmti
     - 7 corners at 50 V/ns and at 200 V/ns, and 40 mismatch samples at tt and 50 V/ns, on the block's extraction
     - 54
     - 45.7 s at ss_hot (13 histories, post script not included)
   * - short_pulse
     - 7 corners at VSSH 0 and 5, on the block's extraction
     - 14
     - 48 transients of 30 ns, 78 to 121 s (93 s at ss_hot, VSSH 0)
   * - double_pulse
     - 7 corners at VSSH 0 and 5, on the block's extraction
     - 14
     - 36 transients of 30 ns, 68.7 s at ss_hot, VSSH 0 (``signoff sim``, one thread, alone)
   * - doubled_mirror fault
     - none in CI, it runs with ``--release`` only (``doc/doubling.rst``)
     - 0
     - as short_pulse
   * - all
     -
     - 150
     -

The short_pulse times are each run's deck to its log in the 2-core CI run
below (two runs at a time on two cores). The hsg, transfer and cmti times of this table were taken on 2026-12-22 by
rerunning the decks of a ``signoff run`` with ngspice, one thread each, while
two or three other decks ran. The hsg ceiling was raised from 100 to 500 ns
after we compared the two at ss_hot, fs_cold, ff_cold and sf_hot: no threshold
moved by more than 0.6 mV, and the release delay by at most 0.4 ns of 108 ns.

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

Each column is ``bash .ci/run`` on a fresh clone of main with an empty HOME,
on 2026-12-22, with every output line stamped as it came. The 8-core run used
all cores of the machine. The 2-core runs were ``taskset -c 0,1 bash
.ci/run``. During the first 2-core run the doubling table's simulations ran
on the other six cores for about 25 minutes. The second 2-core run differs
from the first only by the HSG bench's 500 ns ceiling, and nothing else ran
on the machine. Times are wall-clock seconds. The venv step of the 8-core run
was not stamped.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 14 16 16

   * - step
     - 8 cores
     - 2 cores
     - 2 cores, HSG ceiling 500 ns
     - 2 cores, short pulses (2026-12-22)
     - 2 cores, runt then edge
   * - venv and pip
     - not stamped
     - 17
     - 9
     - 5
     - not stamped
   * - build (make all)
     - 5
     - 5
     - 4
     - 4
     - 3
   * - pytest
     - 50
     - 77
     - 53
     - 44 (255 tests)
     - 47 (269 tests)
   * - guard-ring check
     - 4
     - 7
     - 5
     - 3
     - 2
   * - signoff drc, lvs, pex
     - 15, 3, 3
     - 24, 25, 25
     - 18, 10, 10
     - 8, 22, 22
     - 7, 8, 8
   * - signoff spec
     - 637
     - 2248
     - 1542
     - 1625
     - 2238
   * - signoff faults
     - 142
     - 348
     - 275
     - 97
     - 7
   * - whole run
     - 884 and the venv
     - 2704 (45.1 min)
     - 1891 (31.5 min)
     - 1778 (29.6 min)
     - 2298 (38.3 min) and the venv

With the double-pulse rows, the release clamps and the wider latch PMOS, CI
ended in 38.3 minutes on 2 cores, under the 45-minute aim. That run was
``taskset -c 0,1 bash .ci/run`` on a fresh clone of main at the commit that
added the clamps, with an empty HOME, while scratch simulations of ours (the
short-pulse and runt sweeps of ``doc/mux_level_shifter.rst``) ran pinned to
the other six cores. The spec step grew by 613 s against the run below, of
which the 14 double_pulse runs (36 transients each) are the new part, and the
doubled_mirror fault no longer runs in CI (``doc/doubling.rst``), so the
faults step fell from 97 to 7 s.

With the short-pulse rows, CI ended in 29.6 minutes on 2 cores, under the
45-minute aim. That run was ``taskset -c 0,1 bash .ci/run`` on a fresh clone
of main at the commit that set the bench's 12 widths, with an empty HOME, while
scratch simulations of ours ran pinned to the other six cores. The 14
short_pulse runs took 78 to 121 s each, about 11 minutes of the two cores,
yet the spec step grew by only 83 s against the earlier run, so the other
runs went faster in this one. They were not timed apart. The doubled_mirror
fault now runs one short_pulse simulation instead of seven cmti runs, so the
faults step fell from 275 to 97 s. Before the short-pulse
rows, CI ended in 31.5 minutes on 2 cores. The spec step
takes four fifths of it. The first 2-core run took 45.1 minutes, of which the
HSG ceiling should account for about 4.5 (47 runs at about 11.5 s less each,
two at a time). The rest of the difference was not measured apart. The
doubling simulations ran on the other six cores during that first run and are
the likely cause.

Before the block was laid out, CI took 13.3 minutes on 2 cores, with 122
runs on the schematic. The block's 68 extracted runs and the fault's runs are
what the time grew by.
