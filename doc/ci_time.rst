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
     - 48 transients of 20 ns (30 ns until 53c71ab, 78 to 121 s then, 93 s at ss_hot, VSSH 0)
   * - double_pulse
     - 7 corners at VSSH 0 and 5, on the block's extraction
     - 14
     - 36 transients of 20 ns (30 ns until 53c71ab, 68.7 s then at ss_hot, VSSH 0, ``signoff sim``, one thread, alone)
   * - doubled_mirror fault
     - one in every CI run since 2026-12-23; its patch stops in ``make all`` (listed in ``signoff/pending``)
     - 0
     - as short_pulse
   * - all of ``signoff/level_shifter.toml``
     -
     - 150
     -
   * - rc stand-in (``signoff/level_shifter_rc.toml``)
     - at ss_hot only, on the block's rc extraction: transfer at VSSH 0 and
       five single cmti histories at 50 V/ns
     - 6
     - 254 s for the transfer and 84 to 117 s for each of four histories
       (100 ps ceiling), 146 s for the delay history (50 ps), in the
       stand-in's run alone under ``taskset -c 0,1`` while the rc study ran
       on the other six cores; in CI it runs two at a time beside the main
       run. Now seven runs with the runt-then-edge case (205 to 214 s in the
       2-core CI runs below)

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
the run deck, 2026-12-22). The cmti deck now steps at 100 ps (Steps, below). It kept its 50 ps step until then, because a 100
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
   * - RC, with the supply grid
     - about 32 min of one thread (the 26 histories at 50 and 200 V/ns took
       112 to 171 s each, 3,863 s in all)
     - the rc study, one history a run (``--at only=1,...,13``), at 50 and
       200 V/ns, six at a time on the machine beside a CI run

The RC netlist of the first layout held 23,796 resistors, and with the supply
grid it held 31,064, and with the faster set edge (commit 328e222) it holds
31,635, most of them in dense meshes on the supplies and wells;
the solver's time per step grows with them (Wire resistance in
``doc/mux_level_shifter.rst``). At about 2.5 minutes a history and 15 minutes
a transfer run, the block's 54 cmti runs (702 histories) and 14 transfer runs
would take about 33 hours of one core, so the block is signed off on the C
extraction and ``release1:view:rc_extraction`` stays open. The rc stand-in
holds the block on the RC extraction at ss_hot in CI instead.

Steps
-----

With the runt-then-edge row in the stand-in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stand-in now holds seven rows in seven runs, the last the slowest
runt-then-edge case on rc (``only`` = 24 of the double_pulse deck). Each
column is ``taskset -c 0,1 bash .ci/run`` on a fresh clone of main with an
empty HOME, stamped as above, on 2026-12-23. No 8-core run of these commits
was timed here. The busy run had the rc study's runs
pinned to the other six cores throughout. During the idle runs the other
cores were free but for a few scratch ngspice runs and two pytest runs of
ours, a few minutes each.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - step
     - 2 cores, busy, f12e110
     - 2 cores, idle, 9a4ee75
     - 2 cores, idle, 53c71ab
   * - venv and pip (make)
     - 10
     - 10
     - 10
   * - build (make all)
     - 6
     - 7
     - 7
   * - pytest
     - 70 (306 tests)
     - 69 (310 tests)
     - 67 (314 tests)
   * - guard-ring check
     - 5
     - 5
     - 4
   * - signoff drc, lvs, pex (main)
     - 19, 22, 22
     - 16, 16, 16
     - 73, 57, 57
   * - signoff spec (main)
     - 4374
     - 4162
     - 3777
   * - signoff faults (main)
     - 18
     - 17
     - 14
   * - rc stand-in, whole, beside the main run
     - 1780 (spec 1779)
     - 1049 (spec 958)
     - 1225 (spec 1134)
   * - whole run
     - 4484 (74.7 min)
     - 4270 (71.2 min)
     - 3882 (64.7 min)

On commit 9a4ee75, CI took 71.2 minutes on two cores of the idle machine,
past the 60-minute limit. The table gives the sum of each bench's run times
in that run, from each run's deck to its log, with two main runs and, for
the first 1,049 s, two stand-in runs sharing the two cores.

.. list-table:: Where the 2-core time went (commit 9a4ee75)
   :header-rows: 1
   :widths: 34 12 18 18

   * - runs
     - count
     - sum of run times (s)
     - one run (s)
   * - main, cmti
     - 54
     - 2,911
     - 38 to 129
   * - main, short_pulse
     - 14
     - 2,168
     - 129 to 232
   * - main, double_pulse
     - 14
     - 1,952
     - 116 to 169
   * - main, transfer
     - 14
     - 852
     - 37 to 77
   * - main, pulse and hsg
     - 54
     - 346
     - 2 to 31
   * - stand-in, transfer and five cmti histories
     - 6
     - 1,559
     - 213 to 373
   * - stand-in, runt-then-edge case
     - 1
     - 205
     - 205

The runt-then-edge row adds about 205 s to the stand-in, and the stand-in
ended at 1,049 s, 306 s later than on ee84074, so most of the growth against
the 43.4 minutes of that commit is in the main run, whose spec step took
4,162 s against 2,520 s. The sizing change of 328e222 is not the cause: the
ss_hot short_pulse and double_pulse decks of the busy run took 167 and 129 s
with the extraction of 031881e and 171 and 135 s with the present one, run
side by side on cores of their own. The runs of the 43.4-minute run were not
timed apart, and we did not find what else changed. Per run, these decks took
about twice what the runs table above gives for them.

The runs that take the time are the main run's cmti, short_pulse and
double_pulse runs and the stand-in's rc runs. They were shortened in two
steps, short forms first:

- The stand-in's delay_rise_after_slew and runt-then-edge rows run the
  100 ps short form like its other rows (9a4ee75). They read 37 and 55 ps
  long (Wire resistance in ``doc/mux_level_shifter.rst``).
- The cmti deck steps at most 100 ps for every row, and each short-pulse and
  runt-then-edge case runs 20 ns instead of 30 (53c71ab). The stand-in's
  runt-then-edge row took 205 s of its run on 9a4ee75 and 214 s on 53c71ab. A 100 ps short
  form of the short-pulse and runt-then-edge decks saved a quarter of their
  time in scratch runs at ss_hot, but it reads a settle time of 2.48 ns as
  2.51 ns, past the limit, in the benches' own tests, so those decks keep
  50 ps and lose their last 10 ns instead. In the 30 ns runs of 9a4ee75 no
  case crossed its band after 10 ns (``doc/mux_level_shifter.rst``).

After both steps CI took 64.7 minutes on two cores (53c71ab), still past
the 60-minute limit, and ``signoff run`` passed in both configurations. The
same runs took longer in this run than in the one before it: the 14 transfer
runs, which did not change, summed 1,100 s against 852 s, and the stand-in's
five cmti histories, also unchanged, 1,536 s against 1,297 s. The machine's
speed thus moved by about a fifth between two idle runs of the same work, and
on the speed of 9a4ee75's run the shortened set would take about 52 minutes.
Either way CI is past the 45-minute aim, and on this machine it is not yet
held under 60 minutes. The next cuts, not made, are each short-pulse and
runt-then-edge case at 15 ns, and the 40 mismatch samples of the cmti deck
without the two delay histories that no sample row reads.

The full and short forms, from the ``signoff run`` of the two idle 2-core
runs (9a4ee75 against 53c71ab), at every corner, with the largest change of
each row over its corners and samples:

.. list-table:: 50 ps and 30 ns (9a4ee75) against 100 ps and 20 ns (53c71ab), extracted block
   :header-rows: 1
   :widths: 40 60

   * - rows
     - largest change over corners and samples
   * - cmti and cmti200 margins, the 40 samples included
     - 0.7 mV (low rise at ss_hot_hv, 2.7469 to 2.7463 V); the least margin
       moved from 2.2426 to 2.2426 V at 200 V/ns and from 2.2474 to 2.2468 V
       at 50 V/ns
   * - delay_rise_after_slew
     - -9 ps (fs_cold); the worst moved from 1.876 to 1.883 ns
   * - delay_fall_after_slew
     - +27 ps (ss_hot_hv); the worst moved from 1.902 to 1.929 ns
   * - interface_excursion
     - 3 mV
   * - drain_stress, gate_stress and their 200 V/ns rows
     - 6.6 and 19.8 mV
   * - short_pulse_settle, double_pulse_settle
     - none at any corner (the same steps up to 20 ns)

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

With the supply grid and the rc stand-in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check`` now runs ``signoff run signoff/level_shifter.toml`` and the
rc stand-in ``signoff run -j 1 signoff/level_shifter_rc.toml`` side by side,
so the stand-in's six runs take one thread while the main run's 150 runs
share the cores, and make creates ``.venv`` itself. Each column is ``taskset
-c 0,1 bash .ci/run`` on a fresh clone of main with an empty HOME, stamped as
above. The busy run (commit ee84074, 2026-12-22) had the rc study's runs
pinned to the other six cores throughout, as the runs below did. The idle
run (the same commit, 2026-12-23) had the other cores free, but for five
scratch ngspice runs of ours on cores 3 to 7 during the first six minutes of
the signoff step and a DRC and LVS run of about 10 s later. Times are
wall-clock seconds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - step
     - 2 cores, busy machine
     - 2 cores, idle machine
   * - venv and pip (make)
     - 10
     - 8
   * - build (make all)
     - 5
     - 5
   * - pytest
     - 63 (295 tests)
     - 57 (295 tests)
   * - guard-ring check
     - 3
     - 3
   * - signoff drc, lvs, pex (main)
     - 10, 26, 26
     - 12, 25, 25
   * - signoff spec (main)
     - 2945
     - 2520
   * - signoff faults (main)
     - 9
     - 10
   * - rc stand-in, whole, beside the main run
     - 1311 (spec 1310)
     - 743 (spec 741)
   * - whole run
     - 3037 (50.6 min)
     - 2606 (43.4 min)

On the idle machine CI ended in 43.4 minutes on 2 cores, under the 45-minute
aim. With the study's runs on the other six cores it took 50.6 minutes, over
the aim and under the 60-minute limit; against the busy run of 38.3 minutes
below, the main spec step grew by 707 s, about half of the stand-in's thread
time, which is what two cores shared with it should give. The stand-in alone, under ``taskset
-c 0,1`` with the study on the other cores, took 7 min 49 s (``signoff run
signoff/level_shifter_rc.toml``, two runs at a time). On all 8 cores of the
idle machine, ``bash .ci/run`` on a fresh clone of main at commit ea06d1d
took 771 s (12.9 min) with 298 tests; there the stand-in, on its one
thread, ended last (spec 704 s against the main run's 639 s).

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
