Guard-ring check
================

The guard-ring check (``easel/check.py``) reads a GDS and finds a miss
wherever a transistor or a deep n-well tub lacks its ring. ``make
check-guard-rings`` runs it on every built layout, and ``make check`` runs that
target before signoff.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - object
     - rule
   * - NMOS (gate over diffusion under nsdm)
     - its diffusion lies in the hole of a closed p+ tap loop (tap under psdm),
       and every point of that diffusion lies within 15 um of the loop's tap
   * - PMOS (gate over diffusion under psdm)
     - the same with a closed n+ tap loop (tap under nsdm, inside n-well)
   * - gate under neither implant
     - always a miss
   * - deep n-well tub
     - n-well covers the whole band from 1.03 um inside to 0.4 um outside the
       deep n-well's edge (nwell.6 and nwell.5), and a closed n+ tap loop in
       that band encloses the tub's core

The 15 um reach is the latch-up distance of the periphery rules LU.2 and LU.3.
A loop is closed when its merged tap polygon has a hole, so a gap of one grid
step opens it. The reach is measured by growing the tap with a 256-sided disc,
which is exact along the axes of the box rings that EASEL draws.

Output
------

Each miss is one line that names the top cell, the kind of miss and the place
in um, for example ``pulldown_pair: nfet at (5.840, 1.000) is in no closed p+
ring``. A clean cell gives one pass line with its counts of transistors and
tubs. The command exits with 1 on any miss, and also on a missing, empty or
unreadable file, a file whose top cell is not unique and a ``--cell`` that it
does not find.

Tests and the planted fault
---------------------------

``tests/test_check.py`` builds every cell and expects a pass. It expects a
miss for a tap loop cut by 5 nm, a device 5 nm beyond the reach (and a pass at
the reach), a missing ring, an n+ ring around an NMOS, and a tub whose n-well
band or tap loop is cut by 5 nm. It expects an error for an empty file, a file
with no cell, a cell with no shapes, random bytes, two top cells, a missing
path and an unknown cell name.

The fault ``missing_guard_ring`` in ``signoff/level_shifter.toml`` applies
``tests/faults/missing_guard_ring.patch`` to a copy of the project. The patch
draws the p+ ring of MR, the reset pulldown of ``pulldown_pair``, into a cell
that nothing places. signoff rebuilds that layout and runs ``make
check-guard-rings``, which must fail and print ``pulldown_pair: nfet at``.
In ``signoff run signoff/level_shifter.toml`` of 2026-12-21 the fault was
caught.
