..  ----------------------------------------------------------------------
..  guard_rings.rst    Guard rings of the drawn cells and their check
..  ----------------------------------------------------------------------

===========
Guard Rings
===========

1. Rings
========

The amplifier has three guard rings. A ptap ring tied to ``vss`` surrounds the NMOS rows, and an ntap ring tied to ``vdd`` lies inside each of its two n-wells, the lower one with the output and latch PMOS and the upper one with the pass devices. The side of each ring lies on the slice boundary (x = ±1.47 um), where the neighbouring slice shares it. The slice (``sa_column``) holds the same rings, turned over with the amplifier. The bit cell, the precharge stage and the mux have tap bars along their edges and no ring.

Extraction cannot see whether a ring is closed, so ``layout/check_guard_ring.py`` reads the built GDS and checks each ring that ``layout/guard_rings.txt`` names for the cell. The table gives each ring's tap type, its supply, the devices it guards and the box of its outer edges. A ring passes when all of the following hold:

- it is one closed loop of tap of its type (ptap is tap in psdm, ntap is tap in nsdm) around the box's centre;
- no stretch of it longer than 6 um is without a licon, the spacing of tap contacts that the kit's Magic deck gives for dense taps in its latch-up rules (LU.2, LU.3);
- it reaches a label of its supply, and no other supply, through tap, licon, li, mcon and the metals up to metal3, with only the top cell's own labels counted;
- every channel of the guarded kind that reaches into the box lies in the ring's hole.

``make test`` runs it on every built cell. The figures of the last run (``make guard_rings``) are given below for the amplifier, alone and in the slice.

.. list-table::
   :header-rows: 1

   * - Ring
     - Tap, supply
     - Loop (um)
     - Contacts
     - Longest stretch without a contact (um)
     - Channels inside
   * - nmos
     - ptap, vss
     - 3.110 x 17.455
     - 112
     - 0.560
     - 26 of 26 NMOS
   * - lower_well
     - ntap, vdd
     - 3.110 x 6.120
     - 46
     - 0.560
     - 10 of 10 PMOS
   * - array_well
     - ntap, vdd
     - 3.110 x 2.270
     - 22
     - 0.560
     - 4 of 4 PMOS

The longest stretches lie at the ring corners, where a bar's last contact ends 0.11 um short of the side and the side's contacts start 0.42 um above the bar.

2. Tests
========

``tests/guard_ring.test`` runs the check on small GDS cases that ``tests/cases/guard_ring_cases.py`` writes at test time under ``build/tests/``. A closed ring passes, and so does a ring whose contacts are 5.99 um apart. A ring with a 0.4 um gap, an ntap ring listed as ptap, a ring tied to the wrong supply, a ring tied to both supplies, a ring whose label lies off its metal, a ring that does not surround its NMOS and a ring whose contacts are 6.01 um apart each fail. A missing GDS, a GDS cut short, a GDS without a cell, a cell missing from the table, a garbled table line and a missing table are not checked (exit 2). Two cases run the check on the built cells.
