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

The muxed pair has no precharge of its own and is restored only through a selected column. Exactly one column must therefore stay selected through every precharge, and ``sel`` may change only at the start of a precharge, never during a read or in the middle of a precharge. If no column were selected while ``pre_b`` is low, the muxed pair would keep the last write data into the next read, and the amplifier would start from a full-swing differential of the wrong sign. The misread bench of the slice will write through the mux just before a precharge and read the opposite data, so a select that drops out during precharge shows as a misread.
