Doubled mirror outputs
======================

We drew each of the eight mirror copies of the floating side at twice its
width, one at a time, to see which sizing error the CMTI rows would catch. A
doubled PMOS copy is W 8, L 0.5 with 8 fingers, and a doubled NMOS copy is
W 13.44, L 0.5 with 32 fingers. Each variant sets one entry of ``SET_PMOS``,
``RESET_PMOS``, ``SET_NMOS`` or ``RESET_NMOS`` in
``easel/cells/mux_level_shifter.py`` and places a second device of the cell's
own size in parallel in ``xschem/mux_level_shifter.sch``. Netgen merges the
two, and ``signoff run signoff/level_shifter.toml --only lvs`` passed for all
eight variants. The PM3 layout change without the schematic device fails LVS
on the width of the copy.

Method
------

Every variant was built in its own scratch copy of the tree and simulated on
the extracted block (C parasitics, as the configuration sets) at the seven
corners with::

   signoff sim signoff/level_shifter.toml cmti -j 3 --samples 0 --at slew=50 --at plateau=1.5

on 2026-12-22. The unchanged block was run the same way as the baseline. The
bench's post script (``easel/stress.py``) exited with an error in every run that
ngspice finished, because it finds no vector for x1.xbuffer.xb and 13 other nets
in the extracted waveforms, and signoff therefore printed no row values. The
margins below were read from the ``margin_*_v`` lines of each run's log, which
the deck prints before the post script runs.

A margin is the closest approach of VOUT - VSSH to vfloat / 2, so a clean
output shows about 2.25 V at the 4.5 V corners and 2.75 V at the 5.5 V corners.
Each cell gives the worst margin over the seven corners in V and the corner
that set it.

Results
-------

.. list-table:: Worst CMTI margin over seven corners at 50 V/ns, plateau 1.5 V (V)
   :header-rows: 1
   :widths: 13 15 15 15 14 14 14

   * - doubled
     - high_rise
     - high_fall
     - low_rise
     - low_fall
     - low_rise_both_fired
     - high_rise_select_late
   * - none
     - 2.218 (ss_hot)
     - 2.247 (ss_hot)
     - 2.248 (sf_hot)
     - 2.248 (ss_hot)
     - 2.248 (sf_hot)
     - 2.241 (ss_hot)
   * - PM3
     - 2.247 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (ss_hot)
     - 2.245 (ss_hot)
   * - PM4
     - 2.232 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (sf_hot)
     - 2.248 (ss_hot)
     - 2.248 (sf_hot)
     - 2.243 (ss_hot)
   * - NM3
     - 2.246 (ss_hot)
     - 2.248 (ss_hot)
     - 2.248 (sf_hot)
     - 2.248 (ss_hot)
     - 2.248 (sf_hot)
     - 2.243 (ss_hot)
   * - NM4
     - 2.154 (ss_hot)
     - 2.247 (ss_hot)
     - 2.248 (sf_hot)
     - 2.248 (ss_hot)
     - 2.248 (sf_hot)
     - 2.242 (ss_hot)
   * - PM8
     - 1.605 (ss_hot)
     - 2.247 (ss_hot)
     - 2.248 (sf_hot)
     - 2.248 (ss_hot)
     - 2.248 (sf_hot)
     - 2.006 (ss_hot)
   * - PM9
     - 2.161 (ss_hot)
     - 2.247 (ss_hot)
     - 2.248 (sf_hot)
     - 2.248 (ss_hot)
     - 2.248 (sf_hot)
     - 2.177 (ss_hot)
   * - NM8
     - fails
     - not run
     - not run
     - not run
     - not run
     - not run
   * - NM9
     - 1.861 (ss_hot)
     - 2.246 (ss_hot)
     - 2.248 (sf_hot)
     - 2.248 (ss_hot)
     - 2.248 (sf_hot)
     - 1.472 (ss_hot)

Doubling NM8 fails ``cmti_high_rise``. At tt, ss_hot, sf_hot, ss_hot_hv and
ss_cold_hv the deck stops at its second history (``high_rise_after``) with
"VOUT did not follow the VIN pulse before high_rise_after", ngspice exits
with 1, and those runs give no value for any row. The two corners that ran,
ff_cold and fs_cold, gave 2.684 V (fs_cold) for high_rise, 2.691 V (fs_cold)
for high_rise_select_late and 2.748 V or more for the other four rows.

Of the variants that ran at every corner, NM9 comes closest to failing, with
1.472 V on high_rise_select_late, and PM8 follows with 1.605 V on high_rise.
Only the two rows with the output high and VSSH rising move by more than
2 mV. The reset copies (PM8 and PM9 on VX, NM8 and NM9 on VY) are the devices
that pull toward the other state there, and all four lower the margin. PM3 and NM3 raise the
high_rise margin slightly.

Why NM8 fails
-------------

In ``high_rise_after`` the output is high, VIN is low from 4 to 9 ns, and the
slew starts at 12 ns. The reset NMOS diode node does not return to rest after
the reset pulse. At tt, NR - VSSH is still 0.87 V at 9 ns against 0.33 V at
rest, and it rises to 1.2 V in the nanosecond after the set edge. NM8
therefore still sinks current from VY while the set copies lift it, and the
doubled device sinks twice as much. VOUT then
crosses vfloat / 2 at 12.0 ns against 10.85 ns in the unchanged block, which is
after the slew has begun, and the deck's check that the pulse has flipped the
output back fails. These tt figures come from the tt decks of the NM8 and baseline runs above,
each rerun alone in ngspice on 2026-12-22 with its case list cut to
``high_rise_after`` and the waveforms written out.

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
