..  ----------------------------------------------------------------------
..  read_path.rst    Read path around the amplifier, its slice and benches
..  ----------------------------------------------------------------------

==========================
Read Path Around sa_latch
==========================

1. Cells
========

The amplifier sits below a 2:1 column mux (``sa_colmux``) and one precharge and equalise stage per column (``sa_precharge``), at the pitch of two columns of the project's own 6T cell (``sram_6t``). The two-column slice ``sa_column`` holds all of them. The precharge stage, the mux and the slice are drawn and pass drc, lvs and pex in ``signoff run``. This document states what each cell must do, how it is drawn, and what the misread and pattern benches of the slice measure on its RC-extracted netlist.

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

The drawn sizes are 2.0 um for each precharge device and 0.84 um for the equaliser, at L = 0.15 um. The row precharge_restore of ``signoff/sense_amp.toml`` holds the difference at 10 mV at ss_hot on the RC-extracted stage, with the condition row cond_precharge_bitline on its loads. The planted fault equalise_open opens the equaliser's channel at its ``blb`` terminal, in the schematic and the layout, and leaves the pair 24.6 mV apart on RC extraction, so the row catches it (``signoff run``, faults, entry equalise_open_restore).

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

Drawn slice
-----------

``design/sa_column/sa_column_layout.tcl`` places the signed-off GDS of the four cells at the pitch of two bit cells (2.94 um), from the bottom up: the amplifier, turned over left to right so that its ``bl`` input lies under the mux's ``mbl``; the mux; the two precharge stages side by side; and four rows of two bit cells, the first and third rows turned over top to bottom so that n-wells and p-taps abut. The muxed pair jogs on metal2 from the mux's outputs to the amplifier's inputs (15 nm on ``mbl``, 45 nm on ``mblb``). The script reads the places it joins from the cells' port labels, so a cell that grows with its sizes moves the rest. The schematic and symbol are written by ``design/sa_column/draw_schematic.tcl``, and the sizes file sources the four cells' own.

Each cell has its own rails, so the slice joins the supplies:

- vss: the bit cells' metal2 vss lines, a metal3 strap across the first row, and a metal3 line down the slice's axis to the mux's vss rail and the amplifier's vss bar.
- vdd: metal2 lines on the axis and on both edges through the precharge rail and every vdd rail of the array, the edge lines on down through the mux's routing band to its n-tap rail, and two metal3 lines from that rail, over the muxed pair, to the amplifier's top rail.

Two versions of this routing were dropped. With the axis line alone, ``blb0`` and ``bl1`` carried 2.4 fF more to vdd than ``bl0`` and ``blb1``, and the edge lines give each column line one vdd line beside it. With the metal3 lines running on up to the precharge rail, the one on the right crossed the mux's spare track, which carries ``bl1`` in the swap, and ``blb0`` and ``bl1`` differed by 0.110 fF in their coupling to vdd.

The GDS box is 3.47 x 61.99 um (215.1 um\ :sup:`2`); the amplifier's ring sides and the edge vdd lines are shared with the neighbouring slices. ``signoff run --only drc,lvs,pex`` passes for the slice, and ``make views`` renders it.

.. figure:: sa_column.png
   :width: 120px

   The slice, rendered by ``make views``: bit cells at the top, then the precharge stages, the mux and the amplifier.

Wiring of the slice
-------------------

Summed over the pieces of each net in ``signoff extract signoff/sense_amp.toml sa_column``:

.. list-table::
   :header-rows: 1

   * - Net pair
     - Capacitance (fF)
     - Note
   * - xl_q / xl_qb
     - 6.400 / 6.404
     - as in the amplifier alone
   * - xl_x1 / xl_x2, xl_g1 / xl_g2
     - 5.244 / 5.222, 3.870 / 3.840
     - as in the amplifier alone
   * - mbl / mblb
     - 2.321 / 2.348
     - the amplifier's inputs, 1.2 % apart
   * - bl0 / blb1
     - 7.636 / 7.797
     - the outer lines, mirrored about the slice's axis
   * - blb0 / bl1
     - 8.536 / 8.763
     - the inner lines; the swap in the mux couples them by 1.15 fF

``make symmetry`` runs the symmetry check on the slice as well, with the amplifier's nets named by the instance (``xl_q``), the muxed pair as its inputs, and the column lines paired about the slice's axis (``bl0`` with ``blb1``, ``blb0`` with ``bl1``). It passes: the worst total is 2.66 % (``blb0``/``bl1``) and the worst mirrored coupling 0.093 fF, to the bit cells' storage nodes, since the second column's cells repeat the first's rather than mirror them.

The misread bench measures each column line with everything off (``drawn_ff``): on the RC netlist at ss_hot 13.12, 13.78, 14.23 and 13.05 fF on ``bl0``, ``blb0``, ``bl1`` and ``blb1``, with the devices' junctions in. The bench capacitor takes the rest of 100 fF.

5. Read and write sequence
==========================

The slice's misread and pattern benches run the sequence below, which a user of the read path must keep. Every phase is a bench parameter of ``benches/misread.sp`` and ``benches/pattern.sp``.

.. list-table::
   :header-rows: 1

   * - Phase
     - Length
     - pre_b
     - SAE
     - Column select
   * - precharge before a write
     - 0.3 ns (misread), 1.5 ns (pattern)
     - low
     - high, held from the last read
     - the write column
   * - write through the mux, word line on
     - 0.8 ns (misread), 1.5 ns (pattern)
     - high
     - high
     - the write column
   * - precharge and equalise before a read
     - 1.5 ns
     - low
     - falls as ``pre_b`` falls
     - the read column
   * - development
     - 0.5 ns
     - high
     - low
     - the read column
   * - read
     - 1 ns from the start of the SAE edge
     - high
     - high
     - the read column

SAE must stay high from a read through any following write and fall with ``pre_b`` at the start of the next read's precharge, or, for a read right after a read, 1 ns after it rose, as the next read's precharge starts. The precharge before a read therefore never overlaps the SAE-high phase, while the precharge before a write and the write itself do. The least SAE-low time before a read is 2.0 ns, the read's precharge and its development, and no bench of the slice runs less. The 1.5 ns SAE-low phase of the amplifier benches (sense, offset, kickback and standby) is for the amplifier alone, with its inputs held by sources.

The amplifier resets ``q``, ``qb``, ``x1`` and ``x2`` to the supply while SAE is low, so a read does not depend on what the amplifier saw through the last write. The table below gives the nominal RC-extracted slice on the misread schedule of section 6 at ss_hot and ff_cold, from ``signoff sim`` with ``--samples 0``. The first row runs ``benches/misread.sp`` itself, and the others run copies of the signoff run's deck with only the SAE source moved (ngspice on ``run.sp``).

.. list-table::
   :header-rows: 1

   * - SAE sequence
     - Misreads of 16, ss_hot
     - Misreads of 16, ff_cold
   * - high through the write, falls with ``pre_b`` (the rule)
     - 0
     - 0
   * - falls 1 ns after it rises, low through the write
     - 0
     - 0
   * - high through the write, falls 0.5 ns into the precharge (1.5 ns low)
     - 0
     - 0

The nominal slice reads right in every sequence, with a least margin over the three of 92.6 mV at ss_hot and 95.3 mV at ff_cold. The rule stays the sequence of the benches, whose Monte Carlo rows are run on it.

6. Misread bench (benches/misread.sp)
=====================================

``benches/misread.sp`` is written by ``benches/misread_deck.tcl`` from a schedule of twelve pairs of a write and a read and four reads right after a read, in the sequence of section 5. Each pair precharges for 0.3 ns with the write column selected, writes full-swing data through the mux from a bench driver on the muxed pair for 0.8 ns (one word line on), precharges and equalises for 1.5 ns with the read column selected, develops exactly 100 mV of the opposite data on the array side of that column, and fires SAE 0.5 ns after the precharge ends. At ss_hot the write leaves the written column line at 0.08 V to 0.17 V and the muxed pair at the rails. A bench current source of 50 uA develops the differential and stops as the pair reaches 100 mV, so the differential is the same at every corner and sample (``dvin_mv``, 100.1 to 100.2 mV at ss_hot and ff_cold, held by the row cond_misread_dvin). ``sel`` changes only at the start of a precharge.

The schedule covers the reads that an array makes after a write or a read, in both polarities on both columns. Reads are numbered 0 to 15 in the order of the schedule.

- Reads 0 to 3 and 6 to 9 read the column just written, two for each polarity and column. The first of each two reads the opposite of the amplifier's last decision. The second writes the opposite of the decision that the amplifier holds through the write and reads that decision again, as a read of one cell, a write of another cell of the same column and a read of the first cell do.
- Reads 4, 5, 10 and 11 follow a read of the same column with no write phase between, each developing the opposite of the read before it. Their precharge starts 1 ns after the last SAE rose, so each takes 3.0 ns (``tread``) where a pair takes 3.3 ns (``tpair``).
- Reads 12 to 15 read the other column right after the write (R1), so the muxed pair is restored only through the newly selected column.

A read is right when ``dout`` - ``doutb`` has the right sign and at least half the supply 1 ns (``tsae``) after SAE starts to rise; an undecided read counts as a misread. The bench prints ``misreads``, ``margin_mv`` (the least differential at the amplifier, ``mbl`` - ``mblb`` with the sign of the data, as SAE starts to rise), each read's margin and ``dvin_mv``, and each line's drawn capacitance and its total (``cbl_ff``, held at 100 fF by the row cond_misread_bitline).

Its tests (``tests/benches.test``, misread cases) hold the committed deck to its generator's output and the schedule to the held-data pairs and the back-to-back reads in both polarities on both columns, and run the bench on the schematic slice and on stand-ins written by ``tests/cases/column_cases.tcl``: crossed outputs misread every read with the margin kept; a crossed mux gives a margin of about -99 mV and misreads every read; 2 pF on each output leaves every read undecided; 20 fF added on ``bl0`` shows in its drawn capacitance within 0.1 fF; a missing netlist gives no count. On the schematic slice at 1.5 V every read is right at tt, ss_hot and ff_cold, with a least margin of 99.0 mV at ss_hot (``signoff sim signoff/sense_amp.toml misread --corner C --at vdd=1.5 --schematic --samples 0``).

``benches/misread_deck.tcl -reads OUT`` writes the same schedule with the write driver off and no word line on, so that each read follows only the reads before it. That deck is a study and is not committed.

Run time
--------

One run of the RC-extracted slice takes about 10 s at ff_cold on one thread (``signoff sim signoff/sense_amp.toml misread --corner ff_cold --samples 0``). KLU (``.option klu`` in the deck) factors the slice about three times faster than the default sparse solver, with the same figures. The rows run 40 samples at ss_hot and at ff_cold, and the stretch row misread_low_vdd 40 samples at each of two supplies at both corners.

Figures on RC extraction
------------------------

The table below is from ``signoff run signoff/sense_amp.toml`` on the CI seeds, and from ``signoff sim signoff/sense_amp.toml BENCH --corner C --samples 200 --seed S`` for the 200-sample draws.

.. list-table::
   :header-rows: 1

   * - Corner and run
     - Samples with a misread
     - Misreads in the worst sample
     - Least margin_mv
   * - ss_hot, 1.5 V, CI seeds
     - 0 of 40
     - 0 of 16
     - 92.1
   * - ff_cold, 1.5 V, CI seeds
     - 0 of 40
     - 0 of 16
     - 94.9
   * - ff_cold, 1.5 V, 200 samples on seed 20261234
     - 0 of 200
     - 0 of 16
     - 95.0

misread_ss and misread_ff are met. The nominal slice also reads all 16 reads right at tt 1.5 V -40 °C and at ss 1.5 V -40 °C, with least margins of 91.6 mV and 81.4 mV (``signoff sim signoff/sense_amp.toml misread --corner tt,ss_hot --at vdd=1.5 --at temp=-40 --samples 0``).

The misread bench judges a read at a fixed time and does not time it. Timed from SAE at 50% to the rising output at 50% in a copy of the nominal run at ss_hot, the slice's reads take 638.5 ps to 651.6 ps, and its first read, after the operating point, 772.5 ps. The sense bench gives 643.8 ps and 752.0 ps for the same two cases on the amplifier alone (the amplifier layout document, section 5), so the slice's mux and lines add up to about 20 ps and every read of the slice meets the 800 ps of delay_ss.

The fault equalise_open is not caught by misread_ss. On the CI samples at ss_hot its copy reads every read right, and the lines that the open equaliser leaves apart lower the least margin from 92.1 mV to 80.8 mV. Its entry is listed in ``signoff/pending``, and the entry equalise_open_restore, on the same patch, is caught by precharge_restore.

7. Pattern bench (benches/pattern.sp)
=====================================

``benches/pattern.sp`` is written by ``benches/pattern_deck.tcl``. It writes four patterns (checkerboard, its inverse, all zeros and all ones) into the eight cells of the trimmed array and reads every cell back after each pattern, one cell at a time through the mux and the amplifier, with the real cell developing the read. A write precharges for 1.5 ns with its column selected and then drives the muxed pair for 1.5 ns with its word line on. A read precharges and equalises for 1.5 ns with SAE low, turns its word line on for 0.5 ns and fires SAE as the word line falls. The column lines are brought to 100 fF as in the misread bench (row cond_pattern_bitline), and SAE stays high through the writes. The bench prints ``errors`` (reads with the wrong sign or less than half the supply 1 ns after SAE) and ``margin_mv``, the least differential at the amplifier as SAE starts to rise, signed by the stored value.

A first form of the schedule wrote in 0.8 ns after a precharge of 0.3 ns. At ss_hot the mux then left the written line at 0.47 V, above the cell's 0.41 V write margin, when the word line fell, and the unrestored lines of the last write disturbed the half-selected cells, so 10 of 32 reads failed. The full precharge and the longer write remove both.

The figures below are from ``signoff sim signoff/sense_amp.toml pattern --corner C --samples 0`` on the RC-extracted slice. Each run takes about 28 s on one thread.

.. list-table::
   :header-rows: 1

   * - Corner
     - errors
     - Least margin_mv
   * - tt, 1.8 V
     - 0
     - 413.2
   * - ss_hot, 1.5 V
     - 0
     - 170.3
   * - ff_cold, 1.5 V
     - 0
     - 326.7

On the schematic slice at tt the least margin is 470.6 mV. The tests in ``tests/benches.test`` hold the bench to every read right on the schematic slice with a margin between 300 mV and 600 mV, the span of a hand estimate from the read current, and to 32 errors on the stand-ins with crossed or overloaded outputs.
