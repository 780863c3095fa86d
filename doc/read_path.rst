..  ----------------------------------------------------------------------
..  read_path.rst    Read path around the amplifier, cells still to draw
..  ----------------------------------------------------------------------

==========================
Read Path Around sa_latch
==========================

1. Cells
========

The amplifier sits below a 2:1 column mux (``sa_colmux``) and one precharge and equalise stage per column (``sa_precharge``), at the pitch of two columns of the project's own 6T cell (``sram_6t``). The two-column slice ``sa_column`` holds all of them. None of these cells is drawn yet, and each stands in ``signoff/pending``. This document states what they must do, so that their benches can test it when they are built.

2. Precharge and equalise (sa_precharge)
========================================

Every column has its own stage on the array side of the mux, driven by ``pre_b`` (active low) whatever the mux selects. Two PMOS devices pull ``bl`` and ``blb`` to VDD and a third shorts them. The stage must bring a full-swing pair to within 10 mV of each other in the 1.5 ns precharge window at ss_hot.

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

4. Two-column slice (sa_column)
===============================

The slice exposes all four column lines (``bl0``, ``blb0``, ``bl1``, ``blb1``) as well as the muxed pair ``mbl`` and ``mblb``. Its benches bring each column line to 100 fF on the array side of the mux, with the trimmed array's own lines counted in, and develop the 100 mV read differential there. No bench capacitor is placed on ``mbl`` or ``mblb``. A load on the muxed pair would hide the mux resistance between the amplifier and the bitline, so a kick from the amplifier would act on a stiff 100 fF instead of on a local node of about 10 fF, and the unselected column would keep only four cells' capacitance, so its half-selected cells would never see the stress of a full bitline.
