..  ----------------------------------------------------------------------
..  read_path.rst    Read path around the amplifier, cells still to draw
..  ----------------------------------------------------------------------

==========================
Read Path Around sa_latch
==========================

1. Cells
========

The amplifier sits below a 2:1 column mux (``sa_colmux``) and one precharge and equalise stage per column (``sa_precharge``), at the pitch of two columns of the project's own 6T cell (``sram_6t``). The two-column slice ``sa_column`` holds all of them. The precharge stage and the mux are drawn and signed off. The slice is not drawn yet and stands in ``signoff/pending``. This document states what each cell must do, so that its benches can test it.

2. Precharge and equalise (sa_precharge)
========================================

Every column has its own stage on the array side of the mux, driven by ``pre_b`` (active low) whatever the mux selects. Two PMOS devices pull ``bl`` and ``blb`` to VDD and a third shorts them. The stage must bring a full-swing pair to within 10 mV of each other in the 1.5 ns precharge window at ss_hot.

The stage is drawn one column wide by ``design/sa_precharge/sa_precharge_layout.tcl``, with ``bl`` and ``blb`` on metal2 at the places of the bit cell's (0.345 um and 1.125 um from its left edge), so that it abuts its column. The precharge devices (MP0, MP1) stand in one row and the equaliser (MEQ) in a second above it, their gates on one ``pre_b`` poly that leaves on metal1 across the column. An ntap bar with the ``vdd`` rail lies at the bottom, and the n-well reaches 0.18 um past the column on each side, where the neighbouring column's stage shares it. Its GDS box is 1.83 um x 4.5 um (8.2 um\ :sup:`2`).

.. figure:: sa_precharge.png
   :width: 120px

   The precharge stage, rendered by ``make views``. The array side is at the top.

The sizes, set in ``design/sa_precharge/sa_precharge.sizes.tcl``, were chosen on the schematic by the precharge bench (``benches/precharge.sp``). It releases a pair at VDD and 0 V on 100 fF lines and reads it one precharge window after ``pre_b`` falls through half the supply. The table below gives the runs at ss_hot, from ``signoff sim signoff/sense_amp.toml precharge --corner ss_hot`` with and without ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Precharge / equaliser W (um)
     - Netlist
     - Pair difference (mV, row precharge_restore at most 10)
     - Under VDD (mV)
   * - 1.0 / 0.84
     - schematic
     - 20.7
     - 122.6
   * - 2.0 / 1.5
     - schematic
     - 0.05
     - 8.2
   * - 2.0 / 1.0
     - schematic
     - 0.41
     - 8.7
   * - 2.0 / 0.84
     - schematic
     - 0.79
     - 9.1
   * - 2.0 / 0.84 (drawn)
     - RC-extracted
     - 0.94
     - 15.4

The drawn sizes are 2.0 um for each precharge device and 0.84 um for the equaliser, at L = 0.15 um. The row precharge_restore of ``signoff/sense_amp.toml`` holds the difference at 10 mV at ss_hot on the RC-extracted stage, with the condition row cond_precharge_bitline on its loads. The planted fault equalise_open opens the equaliser's channel at its ``blb`` terminal, in the schematic and the layout, and leaves the pair 24.6 mV apart on RC extraction, so the row catches it (``signoff run``, faults).

3. Column mux (sa_colmux)
=========================

Two transmission gates per line connect column 0 or column 1 to the amplifier's ``bl`` and ``blb``, on ``sel[1:0]`` and ``sel_b[1:0]``. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - bl0, blb0, bl1, blb1
     - inout
     - column bitlines, array side
   * - mbl, mblb
     - inout
     - muxed pair, to ``sa_latch`` and to a write driver
   * - sel[1:0], sel_b[1:0]
     - input
     - column select, active high, and its complement
   * - vdd, vss
     - supply
     - 1.5 V to 1.8 V, and ground

The muxed pair has no precharge of its own and is restored only through a selected column. Exactly one column must therefore stay selected through every precharge, and ``sel`` may change only at the start of a precharge, never during a read or in the middle of a precharge. If no column were selected while ``pre_b`` is low, the muxed pair would keep the last write data into the next read. With about 6 fF on each muxed line against 100 fF on a column, charge sharing at ss_hot would leave about 85 mV of the old data (1.5 V x 6/106) against the 100 mV developed for the new read, which is within the offset spread. The misread bench of the slice will write through the mux just before a precharge and read the opposite data, so a select that drops out during precharge shows as a misread.

Drawn mux
---------

Each of the eight devices is 1.0 um wide at L = 0.15 um (``design/sa_colmux/sa_colmux.sizes.tcl``). The layout is two bit cells wide (2.94 um) and 7.83 um tall from the ptap bar to the top of the routing band; its GDS box is 3.30 x 7.955 um, because the n-well reaches 0.18 um past each side, where it merges with the neighbouring slice's well on the same supply. The column lines come in on metal2 at the top at the bit cell's places (0.345, 1.125, 1.815 and 2.595 um), and the muxed pair leaves on metal2 at the bottom at 0.775 and 2.195 um. The NMOS devices stand in one row and the PMOS devices in a second, each row as two islands that share the muxed line between the two columns' devices. ``bl1`` and ``blb0`` swap places in a routing band above the rows, ``bl1`` through a spare track, so that each island gathers one line of each column. ``signoff run --only drc,lvs,pex`` passes for the cell.

.. figure:: sa_colmux.png
   :width: 160px

   The column mux, rendered by ``make views``. The array side is at the top, the muxed pair leaves at the bottom.

The swap costs symmetry on the array side of the mux and not on the muxed side. Summed over the pieces of each net in ``signoff extract signoff/sense_amp.toml sa_colmux``:

.. list-table::
   :header-rows: 1

   * - Net pair
     - Capacitance (fF)
     - Note
   * - mbl / mblb
     - 1.448 / 1.471
     - 1.6 % apart, the pair at the amplifier's inputs
   * - bl0 / blb0
     - 1.330 / 1.935
     - 0.6 fF apart, 0.6 % of the 100 fF column
   * - bl1 / blb1
     - 2.194 / 1.428
     - 0.8 fF apart, 0.8 % of the 100 fF column
   * - bl1 to blb0
     - 0.85 coupling
     - the lines that cross in the swap

On a 100 fF column the array-side difference changes the 100 mV developed by a fixed charge by under 1 mV, and a 100 mV step on ``blb0`` couples under 1 mV onto the floating ``bl1`` of the other column. Both are far below the amplifier's offset spread, so the swap was kept.

4. Two-column slice (sa_column)
===============================

The slice exposes all four column lines (``bl0``, ``blb0``, ``bl1``, ``blb1``) as well as the muxed pair ``mbl`` and ``mblb``. Its benches bring each column line to 100 fF on the array side of the mux, with the trimmed array's own lines counted in, and develop the 100 mV read differential there. No bench capacitor is placed on ``mbl`` or ``mblb``. A load on the muxed pair would hide the mux resistance between the amplifier and the bitline, so a kick from the amplifier would act on a stiff 100 fF instead of on a local node of about 10 fF, and the unselected column would keep only four cells' capacitance, so its half-selected cells would never see the stress of a full bitline.
