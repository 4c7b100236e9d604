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
   * - all
     -
     - 68
     -

The transfer times were taken with ``signoff sim signoff/level_shifter.toml
transfer --schematic -j 1 --samples 0 --corner CORNER --at vssh=0`` on
2026-12-22. They include about 6 s of model loading. The extracted block is
not laid out yet, so no extracted run has been timed.

Steps
-----

Both runs were made on 2026-12-22 on a fresh clone of main taken once the
benches and their tests were in, before the notes, with an empty HOME. The 2-core run was ``taskset -c 0,1 bash .ci/run``
(the whole of CI, with the virtual environment and the build). The 8-core run
was ``make check`` after ``rm -rf build``, on all eight cores of the same
machine. Times are wall-clock seconds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - step
     - 2 cores
     - 8 cores
   * - pytest (137 tests)
     - 21.7
     - 30.4
   * - signoff drc
     - 19
     - 12
   * - signoff lvs
     - 13
     - 3
   * - signoff pex
     - 13
     - 3
   * - signoff spec (68 runs)
     - 479
     - 153
   * - signoff faults
     - 10
     - 9
   * - whole run
     - 531.6 (.ci/run)
     - 203.7 (make check)

The spec step takes nine tenths of the time. The 14 transfer runs add about
70 s on 2 cores. The extracted block, its cmti runs and the doubled-mirror
fault will add the most, and the budget is counted again when they exist.
