Cells
=====

Each cell below is built by ``make`` from its generator in ``easel/cells/``
and has an xschem schematic in ``xschem/``. Each passes DRC in KLayout and
Magic, LVS with netgen and extraction in ``signoff run
signoff/level_shifter.toml``. W is the total width of a device in um and L
its length. The area is that of the layout's bounding box and the wiring is
the extracted capacitance of its wires, both from ``signoff run
signoff/level_shifter.toml`` of 2026-12-23, on the sizes below. The sizes of the two mirror groups
and the latch pair were set for the MUX shifter (``doc/mux_level_shifter.rst``).

.. list-table::
   :header-rows: 1
   :widths: 18 46 20 8 8

   * - cell
     - contents
     - ports
     - area (um2)
     - wiring (fF)
   * - guard_ring_nfet
     - one nfet_g5v0d10v5 (W 4, L 0.5, 4 fingers) in its p+ ring
     - D G S B
     - 37.2
     - 4.4
   * - guard_ring_pfet
     - one pfet_g5v0d10v5 (W 4, L 0.5, 4 fingers) in an n-well with its n+ ring
     - D G S B
     - 41.3
     - 10.2
   * - pmos_mirror_group
     - pfet_g5v0d10v5 diode (W 4, L 0.5, 4 fingers), OUT1 (W 8, 8 fingers), OUT2 (W 4, 4 fingers) and OUT3 (W 8, 8 fingers), all L 0.5, n+ ring. OUT2's device takes its source from S2 (body on VDDH) and stands in an island of its own, so the pattern is DAABBBBEEEEEEEEBBBBAAD|DCCCCD
     - IN OUT1 OUT2 OUT3 S2 VDDH
     - 209.2
     - 52.7
   * - nmos_mirror_group
     - nfet_g5v0d10v5 diode (W 1.68, 4 fingers), OUT1 and OUT2 (each W 6.72, 16 fingers), OUT3 (W 1.68, L 1, 4 fingers) and the clamp MG from IN to VSSH with its gate on CLAMP (W 0.84, 2 fingers), all others L 0.5, in the isolated p-well of a tub with its p+ ring. OUT2's device takes its source from S2 (body on VSSH) and stands in an island of its own, as does MG, so the pattern is DAA(B x 8)EEEE(B x 8)AAD|D(C x 16)D|DFFD
     - IN OUT1 OUT2 OUT3 CLAMP S2 VSSH VDDH
     - 638.8
     - 184.6
   * - latch_pair
     - cross-coupled inverters (PMOS W 2.52, L 0.5 and NMOS W 1.68, L 2, each 4 fingers), common-centroid rows DAABBBBAAD, NMOS in the isolated p-well, PMOS in the tub's n-well
     - VX VY VDDH VSSH
     - 512.8
     - 112.9
   * - mux_pair
     - two transmission-gate 2:1 MUXes and the switches PM5, PM10, NM5 and NM10, in a tub
     - VX VY SEL SELB VA VB P5 N5 P10 N10 VDDH VSSH
     - 555.8
     - 152.3
   * - output_buffer
     - two inverters from VY to VOUT and a dummy inverter on VX, in a tub. The first inverter and the dummy are NMOS W 2 (4 fingers) and PMOS W 2 (2 fingers), the second NMOS W 2 and PMOS W 4 (4 fingers each), all L 0.5
     - VX VY VOUT VDDH VSSH
     - 392.8
     - 90.8
   * - hsg_receiver
     - the HSG receiver with hysteresis and its select buffers, in a tub (doc/hsg_receiver.rst)
     - HSG SEL SELB VDDH VSSH
     - 1234.2
     - 329.8
   * - pulldown_pair
     - the interface pulldowns MS and MR (nfet_g5v0d10v5, each W 4, L 0.5, 2 fingers), mirror images about one axis, each in a p+ ring at VSSL
     - GS GR DS DR VSSL
     - 67.4
     - 4.4
   * - pulse_generator
     - thin-oxide input inverter, three-stage delay chain, two NAND edge gates and two gate drivers, p+ ring at VSSL and n+ ring at VDDL (doc/pulse_generator.rst)
     - VIN GS GR VDDL VSSL
     - 1275.3
     - 250.3

Every floating-domain cell sits in its own deep n-well tub, closed by an
n-well ring with n+ taps at VDDH. Its NMOS devices stand in the isolated p-well
inside a p+ ring at VSSH, and its PMOS devices in the tub's n-well inside an n+
ring at VDDH. The rows bring every terminal up to a bank of met2 tracks, and
met3 risers join the nets that both rows share.

The low-side cells stand on the substrate instead: their NMOS devices in a p+
ring at VSSL, their PMOS devices in an n-well inside an n+ ring at VDDL, with
no tub and no thick-oxide marker over the thin-oxide devices.

Each floating-domain generator also draws its cell bare, with the rows, rings
and tracks but no deep n-well and no tub ring, so that the block
``mux_level_shifter`` can place all of them in one tub of its own
(``doc/mux_level_shifter.rst``). The bare cells are not signed off alone. The
row, ring and tub stacker that both forms use is ``easel/stack.py``.
