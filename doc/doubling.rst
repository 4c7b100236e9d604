Doubled mirror outputs
======================

We drew each of the eight mirror copies of the floating side at twice its
width, one at a time, to see which sizing error the CMTI rows would catch. A
doubled PMOS copy is W 8, L 0.5 with 8 fingers, and a doubled NMOS copy is
W 13.44, L 0.5 with 32 fingers. Every table of this page was run with PM3
and PM8 at the diode's size (W 4) and the output buffer's first NMOS at W 1.
The repair of DR-30 (``doc/design_review.rst``) drew PM3 and PM8 at W 8 and
that NMOS at W 2, and the doublings have not been run again on those sizes.
Each variant sets one entry of ``SET_PMOS``, ``RESET_PMOS``, ``SET_NMOS`` or
``RESET_NMOS`` in
``easel/cells/mux_level_shifter.py`` and places a second device of the cell's
own size in parallel in ``xschem/mux_level_shifter.sch``. Netgen merges the
two, and ``signoff run signoff/level_shifter.toml --only lvs`` passed for all
eight variants. The PM3 layout change without the schematic device fails LVS
on the width of the copy.

Method
------

Every variant was built in its own scratch copy of the tree at the commit
that planted the fault, with ``make all``, checked with ``signoff run
signoff/level_shifter.toml --only lvs`` (all nine passed) and simulated on
the extracted block (C parasitics, as the configuration sets) at the seven
corners with::

   signoff sim signoff/level_shifter.toml cmti -j 3 --samples 0 --at slew=50 --at plateau=1.5

on 2026-12-22. The unchanged block was run the same way as the baseline, and
it gave the same figures as the ``signoff run`` of the datasheet. A first
pass of the table, on the layout before VX and VY were moved apart in the
channel, found the same device and row.

A margin is the closest approach of VOUT - VSSH to vfloat / 2, so a clean
output shows about 2.25 V at the 4.5 V corners and 2.75 V at the 5.5 V
corners. Each cell gives the worst margin over the seven corners and the
corner that set it.

Results
-------

.. list-table:: Worst CMTI margin over seven corners at 50 V/ns, plateau 1.5 V (V)
   :header-rows: 1
   :widths: 10 16 14 14 14 16 16

   * - doubled
     - high_rise
     - high_fall
     - low_rise
     - low_fall
     - low_rise_both_fired
     - high_rise_select_late
   * - none
     - 2.235 (ss_hot)
     - 2.247 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.244 (ss_hot)
   * - PM3
     - 2.247 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.245 (ss_hot)
   * - PM4
     - 2.240 (ss_hot)
     - 2.247 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.244 (ss_hot)
   * - NM3
     - 2.246 (ss_hot)
     - 2.247 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.244 (ss_hot)
   * - NM4
     - 2.203 (ss_hot)
     - 2.247 (ss_hot)
     - 2.248 (sf_hot)
     - 2.248 (ss_hot)
     - 2.248 (sf_hot)
     - 2.243 (ss_hot)
   * - PM8
     - 1.999 (ss_hot)
     - 2.246 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.170 (ss_hot)
   * - PM9
     - 2.209 (ss_hot)
     - 2.247 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.217 (ss_hot)
   * - NM8
     - -2.700 (ss_hot_hv), 3 corners below 0
     - 2.044 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - -2.677 (ss_hot_hv), 4 corners below 0
   * - NM9
     - 2.070 (ss_hot)
     - 2.246 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 1.853 (ss_hot)

Doubling NM8 fails ``cmti_high_rise`` at three corners and
``cmti_high_rise_select_late`` at four, each with VOUT fully upset (-2.70 and
-2.68 V at ss_hot_hv). No other single doubling fails a row. NM9 comes
closest, with 1.853 V on high_rise_select_late, and PM8 follows with 1.999 V
on high_rise. Only the rows with the output high and VSSH rising move by more
than 2 mV (and high_fall under NM8). The reset copies (PM8 and PM9 on VX, NM8
and NM9 on VY) pull toward the other state there, and all four lower the
margin, while PM3 and NM3 raise it slightly.

Why NM8 fails
-------------

In ``high_rise_after`` the output is high, VIN is low from 4 to 9 ns, and the
slew starts at 12 ns. The reset NMOS diode node does not return to rest after
the reset pulse. At tt, NR - VSSH is still 0.87 V at 9 ns against 0.33 V at
rest, and it rises to 1.2 V in the nanosecond after the set edge. NM8
therefore still sinks current from VY while the set copies lift it, and the
doubled device sinks twice as much. VOUT then crossed vfloat / 2 at 12.0 ns
against 10.85 ns in the unchanged block, which is after the slew has begun.
These tt figures come from the first pass of the table, from the tt decks of
the NM8 and baseline runs rerun alone in ngspice with the case list cut to
``high_rise_after`` and the waveforms written out.

On the final layout, VOUT is not back high when the slew begins at ss_hot,
sf_hot and ss_hot_hv, so high_rise reads -2.25, -2.13 and -2.70 V there, and
at tt in select_late_after (-0.15 V). At tt, ss_cold_hv, ff_cold and fs_cold
high_rise holds with 1.03, 0.13, 2.75 and 2.73 V.

Fault
-----

The ``doubled_mirror`` fault of ``signoff/level_shifter.toml`` applies
``tests/faults/doubled_mirror.patch``, which doubles NM8 in the generator and
adds the parallel device to the block schematic, and it expects
``cmti_high_rise`` to fail.

The first faults run on 2026-12-22 gave no verdict. The deck then stopped
ngspice with exit code 1 when VOUT was not back in its state before the slew,
which signoff counts as an error and not as a failed margin, and the post
script could not yet read the extracted waveforms. Both were mended. The deck
now prints the history's margin, which reads negative when VOUT is still on
the wrong side of vfloat / 2 as the slew begins, because that is an upset by
the row's own definition. With that, the whole CI run on a fresh clone
(``bash .ci/run`` on 2026-12-22, eight cores) reported ``faults 2 of 2 items
passed``, so the doubled NM8 is caught by ``cmti_high_rise``. signoff gave
-2.700 V at ss_hot_hv, with three of the seven corners below zero and the
least of the others at 2.747 V. At those three corners VOUT is still low when
the slew begins in high_rise_after.

With the NMOS interlock
-----------------------

The NMOS interlock (``doc/mux_level_shifter.rst``) turns off the reset side's
NMOS copies as soon as a set fires, so a doubled NM8 no longer holds VY down
against the set that follows a reset. In the ``signoff run`` of 2026-12-22
with the interlock, the fault copy with NM8 doubled kept every cmti_high_rise
margin within 5 mV of the clean block's at all seven corners (2.244 V at
ss_hot, 2.747 V at ss_hot_hv), so signoff reported that no item of
``spec:cmti_high_rise`` went from pass to fail.

The same copy fails the short-pulse row. ``signoff sim
signoff/level_shifter.toml short_pulse --corner ss_hot,ss_hot_hv -j 4
--samples 0`` on the patched tree gave 3.091 ns at ss_hot with VSSH 0 and
2.796 ns at ss_hot_hv with VSSH 0, against 2.365 and 2.198 ns for the
clean block in the same command on the clean tree, both on 2026-12-22. The
slow case is a low VIN pulse from S1, where the set follows the reset at once.
The fault's row is therefore ``short_pulse_settle``. The other seven
doublings were not run again with the interlock, so the table above stands
for the block before it.

With the release clamps
-----------------------

The release clamps and the wider latch PMOS (``doc/mux_level_shifter.rst``)
made every close-edge case faster, and the fault copy no longer fails a row.
In the ``signoff run`` of 2026-12-22 with the clamps, the copy with NM8
doubled gave 2.365 ns on ``short_pulse_settle_ss_hot``, where the clean block
gave 2.016 ns, so signoff reported no catch.

We then ran all eight doublings on the clean block's extracted netlist from
that run, each by repeating the extracted device lines of one copy in a
copy of the netlist (so the layout's extra wiring is left out), at ss_hot,
with the run decks of that ``signoff run``. Settle times are in ns and
margins in V.

.. list-table:: Doublings with the release clamps, ss_hot, VSSH 0
   :header-rows: 1
   :widths: 10 15 15 18 18 24

   * - doubled
     - short_pulse settle
     - double_pulse settle
     - least cmti margin, 50 V/ns
     - least cmti margin, 200 V/ns
     - delay_rise_after_slew, 50 V/ns
   * - none
     - 2.016
     - 2.376
     - 2.248
     - 2.240
     - 2.331
   * - PM3
     - 1.811
     - 2.037
     - 2.248
     - 2.241
     - 1.998
   * - PM4
     - 1.980
     - 2.413
     - 2.248
     - 2.240
     - 2.362
   * - PM8
     - 2.157
     - 2.383
     - 2.248
     - 2.240
     - 2.337
   * - PM9
     - 2.014
     - 2.383
     - 2.248
     - 2.240
     - 2.337
   * - NM3
     - 2.020
     - 2.093
     - 2.248
     - 2.241
     - 2.019
   * - NM4
     - 2.034
     - 2.451
     - 2.248
     - 2.240
     - 2.403
   * - NM8
     - 2.297
     - 2.399
     - 2.248
     - 2.241
     - 2.349
   * - NM9
     - 2.048
     - 2.399
     - 2.248
     - 2.241
     - 2.350

At ff_cold and 200 V/ns every doubling kept its margins within 0.4 mV of the
clean block's 2.745 V. No doubling fails a row of the block, so the
doubled_mirror fault stands as a listed miss with these margins. It stays in
``signoff/level_shifter.toml``, runs in every CI run and stands in
``signoff/pending``. Its patch no longer builds: with NM8 doubled, ``make
all`` stops in the supply grid with "a VSSH bar ... is narrower than m5.1".
The design is not weakened to catch it. A row on the cmti
bench with a drain imbalance (its ``wire`` parameter) could catch it, and
that axis belongs to the study of ``release1:study:cmti_sweep``
(``doc/design_review.rst``, DR-27).
