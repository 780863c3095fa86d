..  ----------------------------------------------------------------------
..  sa_latch_layout.rst    Layout of the amplifier at the slice pitch
..  ----------------------------------------------------------------------

====================================
Sense Amplifier Layout at the Pitch
====================================

1. Floorplan
============

``sa_latch`` is laid out at the pitch of two bit cells, 2.94 um, by ``design/sa_latch/sa_latch_layout.tcl``, which paints every device from the sizes file with the procedures of ``layout/turned.tcl``. The devices are turned: each strip is a column of diffusion whose gates run across the slice, so the channel width lies along the slice's width and the fingers of a device stack along its height. The script describes the left half of the slice. The right half is its mirror image about the vertical axis, with every net of a pair replaced by its partner (``q`` by ``qb``, ``x1`` by ``x2``, ``g1`` by ``g2``, ``dout`` by ``doutb``, ``bl`` by ``blb``).

The strips of the left half are listed below from the array side down. A finger width is the width of one finger. Columns and gates are given from the top of the strip down, with ``||`` for a break in the diffusion.

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 40 28

   * - Strip
     - Type
     - Finger (um)
     - Columns and gates of the left half
     - Notes
   * - pass
     - PMOS
     - w_pass / 2
     - ``blb`` MPA2 ``g2`` MPA2 ``blb``
     - gates on SAE, contacts outside; ``blb`` leaves on metal2 at the top edge
   * - tail
     - NMOS
     - w_tail
     - ``vss`` MT ``tail`` MT ``vss``
     - gates on SAE run across the axis to the right half
   * - input
     - NMOS
     - w_input / 4
     - ``vss`` D ``tail`` MI2 ``x2`` MI2 ``tail`` MI1 ``x1`` MI1 ``tail`` D ``vss``
     - MI1 MI1 below MI2 MI2, mirrored to MI2 MI2 below MI1 MI1 on the right
   * - precharge_x
     - PMOS
     - w_precharge_x
     - ``x1`` MX1 ``vdd``
     - in an n-well of its own between the two ptap rings; the gate runs across the axis to SAE
   * - latch_n
     - NMOS
     - w_latch_n / 2
     - ``vss`` D ``x1`` ML1 ``q`` || ``x2`` ML2 ``qb`` D ``vss``
     - ML2 below ML1 on the left, ML1 below ML2 on the right
   * - output_n
     - NMOS
     - w_out_n
     - ``vss`` MON1 ``dout``
     - gate contact inside the strip
   * - output_p
     - PMOS
     - w_out_p / 4
     - ``vdd`` MOP1 ``dout`` MOP1 ``vdd`` MOP1 ``dout`` MOP1 ``vdd``
     - gate contacts inside the strip
   * - latch_p
     - PMOS
     - w_latch_p
     - ``vdd`` MP1 ``q`` D ``vdd``
     - the dummy's gate runs across the axis to ``vdd``
   * - precharge
     - PMOS
     - w_precharge
     - ``q`` MR0 ``vdd``
     - the gate runs across the axis to SAE

.. figure:: sa_latch.png
   :width: 110px

   The amplifier, rendered from its GDS with the kit's KLayout layer properties by ``make views`` (``layout/render.py``). The array side is at the top.

Each device of the input and latch NMOS pairs has fingers in both halves, and a mirror about the axis maps every finger of one device onto a finger of the other. The two fingers of a latch NMOS device lie in opposite halves at opposite heights, so the pair is common-centroid, AB over BA. The input pair is placed AABB over BBAA in the same way. The latch PMOS devices have the kit's minimum width, so each has one finger, mirrored about the axis beside a dummy. Every dummy (D) appears in the schematic: MDI1 to MDI4 (drain ``tail``), MDL1 to MDL4 (drains ``q``, ``qb``, ``x1``, ``x2``) and MDP1 and MDP2 (drains ``q`` and ``qb``), each with its gate on its supply. The ``x1`` and ``x2`` reset devices MX1 and MX2 have one finger each, mirrored about the axis.

One ptap ring closes around the output and latch NMOS and another around the input pair and tail, and an ntap ring closes around each of the three n-wells. The two ptap rings are joined by a ``vss`` track on the axis across the n-well of ``precharge_x``, with a contact of its own on each bar, because the bar's metal1 is broken where the ``x1`` and ``x2`` tracks cross it. Each ring has a tap bar at its top and bottom, and its sides lie on the slice boundary, centred on it, so that neighbouring slices share them. The vdd rails run in metal1 over the ring sides for the whole height, tied to the n-well rings, and every tap bar carries metal1 with contacts, broken where a track of another net crosses it. The latch NMOS fingers are 0.55 um because the gate contacts outside the strip must keep 0.235 um (licon.9 with psdm.5a) from the ptap ring and 0.19 um (licon.14) from the strip, which leaves 0.555 um for a finger. The sizes file therefore sets w_latch_n to 1.1 um, where the topology table has 1.2 um for iso6.

2. Tracks and joins
===================

Each half has three vertical metal1 tracks, and the axis a fourth. O (±1.065 um) lies over the gate contacts outside the strips, M (±0.68 um) over the strips, I (±0.34 um) at their inner edges and C on the axis. C carries only nets that are their own mirror image (``tail``, the SAE and dummy gates that run across the axis, a ``vdd`` tie and the ``vss`` join of the two ptap rings). A contact leaves its strip on li to a track, and tracks are joined across the axis by metal2 jumpers. The build refuses two nets whose metal1 pieces meet on one track.

The nets sit on the tracks as follows.

.. list-table::
   :header-rows: 1

   * - Region
     - O
     - M
     - I
   * - pass, tail
     - SAE gate contacts
     - ``blb`` (pass)
     - ``g2``, down from the pass strip
   * - input
     - ``g2`` above the middle, ``g1`` below
     - ``x1``, down from its column
     - ``x2``, down from its column
   * - precharge_x
     - SAE gate contact
     - ``x1``, through its column
     - ``x2``
   * - latch_n
     - ``qb`` above the break, ``q`` below
     - ``x1`` down to its column, then ``q``
     - ``x2`` down to its column, then ``qb``
   * - output_n to precharge
     - ``dout``, down to the bottom edge
     - ``q``
     - gate stubs of each strip

The common centroid puts each net of a pair in both halves, so each pair crosses the axis. The crossings are listed below. Where two jumpers of a pair overlap, they take two levels 0.45 um apart, and the order of the levels is the only departure from the mirror image.

- ``g1`` and ``g2`` cross in the tall middle ``tail`` column of the input strip, on four levels, each through the M track of the other half.
- ``x1`` and ``x2`` are joined across the axis between the input and latch strips.
- ``q`` and ``qb`` are joined across the axis in the break of the latch strip, on three levels, and again below it, so that below the latch each half carries one of them on its M track.
- The latch PMOS gates reach the other half's M track on two jumpers above the latch PMOS strip.

SAE runs in metal3 over the O tracks at ±1.065 um, so it is never between ``q`` and ``qb`` and the two trunks see mirrored neighbours. It drops to the gate contacts of the pass, tail and ``precharge_x`` strips on the O tracks and to the precharge gate on the axis through a metal2 bar. Magic does not stack a via1 on an mcon reliably (a via1 over the column contact of a 0.42 um pass finger wrote no cut), so every via1 stands beside the contact that it meets.

3. Width and pitch
==================

The amplifier's GDS bounding box is 3.47 um wide and 30.86 um high (107.1 um\ :sup:`2`). Its ring sides are centred on the slice boundary, so the box reaches past the 2.94 um pitch by one ring side (0.17 um of tap) and the n-well beyond each half (0.18 um each, difftap.10), 0.53 um in all, which the neighbouring slices share. The configuration holds the width in two places. The row width_sa_latch bounds ``sa_latch.width_um`` at 3.47 um, and the goal ``slice_pitch_excess_um`` computes the width less 0.53 um less two widths of ``sram_6t`` as drawn and bounds it at zero (within half a grid step), so a wider redraw or a wider bit cell fails ``signoff run``. The fault ``wide_slice`` moves the ring sides 0.05 um out and is caught by the row.

The pitch bounds the finger widths. A strip with gate contacts outside it holds fingers of at most 0.555 um (NMOS) or 0.51 um (PMOS), a strip with gate contacts inside holds at most 0.57 um (NMOS) or 0.525 um (PMOS), and the kit's minimum is 0.42 um. With the finger counts of section 1, the layout draws w_input from 1.68 um to 2.22 um, w_latch_n from 0.84 um to 1.11 um, w_pass from 0.84 um to 1.02 um, w_out_p from 1.68 um to 2.0 um (a finger over 0.5 um brings its column contacts under 0.17 um, li.3, from the li that joins the gate contacts to the I track), w_latch_p from 0.42 um to 0.525 um, w_out_n from 0.42 um to 0.57 um, w_tail from 0.42 um to 0.555 um, w_precharge from 0.42 um to 0.795 um and w_precharge_x from 0.42 um to 0.51 um, at any length the kit allows. Outside that window the layout script stops with a message that names the strip. iso5 of the topology table, with a 0.7 um latch PMOS and 1 um input fingers, is refused at the first of them.

4. Checks
=========

``layout/check_symmetry.tcl`` reads the RC-extracted netlist, sums the pieces of every net and compares each pair. ``make symmetry`` (part of ``make test``) extracts the amplifier with ``signoff extract``, runs the check and prints the offset bench with mismatch off beside it. The run on this layout is given below.

.. list-table::
   :header-rows: 1

   * - Pair
     - First (fF)
     - Second (fF)
     - Difference (%)
     - Worst mirrored coupling (fF)
     - Verdict
   * - ``q``/``qb``
     - 6.400
     - 6.404
     - -0.06
     - +0.038 (``x1``/``x2``)
     - PASS
   * - ``x1``/``x2``
     - 5.244
     - 5.222
     - +0.43
     - +0.070 (``g1``/``g2``)
     - PASS
   * - ``g1``/``g2``
     - 3.842
     - 3.813
     - +0.76
     - +0.070 (``x1``/``x2``)
     - PASS
   * - ``dout``/``doutb``
     - 2.212
     - 2.212
     - +0.03
     - 0.000
     - PASS
   * - ``bl``/``blb``
     - 0.616
     - 0.615
     - 0.00
     - 0.000
     - PASS

With mismatch off the extracted layout gives a nominal offset of +3.61 mV and a dead band of 21.68 mV (``signoff sim signoff/sense_amp.toml offset --corner tt --samples 0``).

5. Three layouts
================

The table below sets the first layout (commit e445f75), the stacked-row layout of commit 8d8ad83 and this layout side by side. All three are on RC extraction, the first two at w_latch_n = 1.2 um and this one at 1.1 um, with ``x1`` and ``x2`` reset, the latch NMOS 0.3 um long, the output PMOS 2.0 um wide and tail fingers of 0.555 um. Each figure names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Figure
     - First layout
     - Stacked rows
     - At the pitch
     - Run
   * - Width x height (um), GDS bounding box
     - 9.50 x 13.05
     - 4.78 x 25.09
     - 3.47 x 30.86
     - ``signoff run``, figure ``sa_latch.width_um``
   * - Width at the slice boundary (um, two bit cells 2.94)
     - 9.50
     - 4.78
     - 2.94
     - the bounding box less the shared ring side
   * - Area (um\ :sup:`2`, stretch row area at most 120)
     - 124.0
     - 119.9
     - 107.1
     - ``signoff run``, figure ``sa_latch.area_um2``
   * - Wiring of ``q`` / ``qb`` (fF)
     - 5.12 / 5.00
     - 5.51 / 5.60
     - 6.40 / 6.40
     - ``make symmetry``
   * - Wiring of ``x1`` / ``x2`` (fF)
     - 2.13 / 1.45
     - 2.98 / 2.96
     - 5.24 / 5.22
     - ``make symmetry``
   * - Wiring of ``g1`` / ``g2`` (fF)
     - 3.37 / 3.41
     - 5.48 / 5.51
     - 3.84 / 3.81
     - ``make symmetry``
   * - Wiring of ``dout`` / ``doutb`` (fF)
     - 1.20 / 1.20
     - 0.85 / 0.85
     - 2.21 / 2.21
     - ``make symmetry``
   * - Wiring of ``bl`` / ``blb`` (fF)
     - 0.41 / 0.40
     - 0.49 / 0.49
     - 0.62 / 0.62
     - ``make symmetry``
   * - Symmetry check
     - FAIL (``q``/``qb``, ``x1``/``x2``, ``g1``/``g2``)
     - PASS
     - PASS
     - ``make symmetry``
   * - Nominal offset, dead band (mV)
     - +1.81, 7.96
     - -0.20, 14.06
     - +3.61, 21.68
     - ``signoff sim ... offset --samples 0``
   * - Offset sigma, CI seeds, 40 samples (mV, limit 12)
     - 9.31
     - 17.46 *
     - 20.34 *
     - ``signoff run``
   * - Offset sigma, CI seeds, 200 samples (mV)
     - 11.03
     - 17.09 *
     - not run
     - ``signoff sim ... offset --samples 200``
   * - Offset sigma, new seed (mV)
     - 13.39 * (40 samples, seed 20261225)
     - 16.04 * (200 samples, seed 20261226)
     - 17.60 * (200 samples, seed 20261233)
     - ``signoff sim ... offset --samples N --seed S``
   * - delay_tt (ps, limit 300)
     - 305.1 / 310.8 *
     - 345.6 / 346.3 *
     - 368.4 / 366.0 *, 410.1 * after idle
     - ``signoff run``
   * - delay_ss (ps, limit 800)
     - 526.7 / 542.1
     - 613.0 / 617.3
     - 648.2 / 643.8, 752.0 after idle
     - ``signoff run``
   * - energy_tt (fJ, limit 100)
     - 102.2 / 108.3 *
     - 102.9 / 106.0 *
     - 139.0 / 140.6 *
     - ``signoff run``
   * - Kickback, worst corner (mV, limit 50)
     - 12.0
     - 10.3
     - 13.6
     - ``signoff run``
   * - Sense at 1.2 V, tt (ps, ``dout`` / ``doutb``)
     - 813.5 / none
     - none / none
     - 994.7 / 996.0, none after idle
     - ``signoff sim ... sense --corner tt --at vdd=1.2``
   * - Sense at 1.2 V, ss_hot (ps)
     - 966.7 / none
     - none / none
     - none / none
     - ``signoff sim ... sense --corner ss_hot --at vdd=1.2``
   * - Sense at 1.2 V, ff_cold (ps)
     - 621.9 / 685.7
     - 918.6 / 1000.8
     - 836.1 / 830.4, 1033.5 after idle
     - ``signoff sim ... sense --corner ff_cold --at vdd=1.2``

An asterisk marks a figure past its limit, and "none" a read whose output found no 50% crossing in its cycle. Each delay pair is a read after a read of the opposite data, in both polarities. The sense bench also times the first read after idle, from the operating point, and only this layout's column gives that figure. The first two columns come from the runs recorded at their commits. This layout's figures come from ``signoff run signoff/sense_amp.toml`` and the commands named, on the commit that brought it.

At the pitch the amplifier is 11% smaller in area than the stacked rows and still symmetric, but it uses more energy and is slower. The reset of ``x1`` and ``x2`` charges both nodes to the supply in every cycle. On a copy of the extracted netlist without the delay sizes (latch NMOS 0.35 um long, output PMOS 0.84 um, tail fingers 0.42 um) the amplifier takes 132.9 fJ, 495.5 ps at tt and 917.8 ps at ss_hot on the first read after idle, so the delay sizes cost 7.7 fJ. The table below splits the wiring cost at tt on the draw before the reset (commit 3b18894). Each line zeroes one group of wiring capacitors, or shorts the wire resistors, in a copy of the RC-extracted netlist and reruns the sense deck that ``signoff sim`` wrote (ngspice on ``run.sp`` with the edited ``cells.spice``).

.. list-table::
   :header-rows: 1

   * - Copy of the extracted netlist
     - delay_tt (ps)
     - energy_tt (fJ)
   * - as extracted
     - 380.7 / 389.4
     - 110.0 / 115.0
   * - all wiring capacitance removed
     - 228.2 / 227.3
     - 66.1 / 69.8
   * - ``q`` and ``qb`` wiring removed
     - 241.8 / 240.6
     - 82.1 / 86.2
   * - ``q`` to ``qb`` coupling removed
     - 318.8 / 327.6
     - 103.1 / 107.7
   * - ``dout`` and ``doutb`` wiring removed
     - 331.2 / 339.0
     - 98.8 / 103.9
   * - couplings to ``vdd`` and ``vss`` removed
     - 325.9 / 334.9
     - 88.7 / 94.7
   * - ``x1`` and ``x2`` wiring removed
     - 370.6 / 378.0
     - 107.6 / 111.7
   * - wire resistance shorted
     - 353.2 / 361.4
     - 111.0 / 115.9

So the wiring of ``q`` and ``qb`` still sets the delay and energy, as it did in the stacked rows. Of their 5.87 fF each, 1.88 fF lies between them, 1.48 fF to the n-wells and ``vdd``, 0.99 fF to ``vss``, 0.65 fF to the output of their own inverter (``dout`` beside ``q``) and 0.33 fF to SAE. Magic's extraction counts side coupling out to 8 um (``sidehalo``), so parallel tracks couple even across the slice: two 10 um metal1 lines couple 1.13 fF at 0.14 um, 0.47 fF at 0.68 um and 0.27 fF at 1.36 um. Cut into three windows and extracted with Magic with ``q`` and ``qb`` labelled, ``q`` carries 2.45 fF in the lower n-well (1.14 fF of it to the well), 1.10 fF between the wells and the latch, and 2.04 fF in the latch strip, and ``q`` to ``qb`` is 0.54 fF, 0.43 fF and 0.56 fF in the three.

Six other routings of the turned strips were built and timed on RC at tt before this one was kept. Each is listed with its delay in the two polarities.

- ``q`` and ``qb`` both on the M and I tracks of each half through the lower n-well: 393.6 / 383.5 ps, 113.4 fJ, ``q`` to ``qb`` 2.60 fF. The signoff run of that layout gave an offset sigma of 18.13 mV.
- One net per half below the latch, with the latch PMOS gates joined across: 391.8 ps, 115.4 fJ, ``q`` to ``qb`` 1.97 fF.
- The same with the long jumpers at minimum metal2 width: 389.0 ps. This is the layout kept.
- Each half's output inverter driven by the other half's net, so that ``doutb`` runs beside ``q``: 402.3 ps, ``q`` to ``qb`` 2.77 fF.
- A vss shield on the axis from the latch down to the output NMOS: 392.3 ps, ``q`` to ``qb`` 1.74 fF, nominal offset -4.00 mV.
- The latch PMOS above the output PMOS, taking ``qb`` down its I track from the latch NMOS: 397.2 ps, ``q`` to ``qb`` 2.82 fF.

The edited netlist copies, window extractions and trial layouts of this section were made by scratch scripts that are not kept in the project. Closing delay_tt at the pitch needs less wiring on ``q`` and ``qb`` than any of these routings leaves, or smaller devices on those nets, which is a question for the sizing tool with the pitch and the wiring as inputs.

6. Size points
==============

The layout script draws any size point of the window of section 3. ``tests/points.test`` builds two more points from ``tests/cases`` and signs off DRC and LVS on each with ``signoff run signoff/sense_amp.toml --only drc,lvs -D point=-NAME -D build=build/points/NAME``. The table below gives the two points and their result (``tclsh tests/points.tcl``).

.. list-table::
   :header-rows: 1

   * - Point
     - Input (um)
     - Latch NMOS (um)
     - Latch PMOS (um)
     - Tail finger (um)
     - Pass (um)
     - GDS (um)
     - DRC
     - LVS
   * - long
     - 2.2/0.6
     - 1.1/0.45
     - 0.5/0.4
     - 0.5/0.15
     - 1.0/0.15
     - 3.470 x 33.185
     - PASS
     - PASS
   * - short
     - 1.7/0.35
     - 0.84/0.25
     - 0.42/0.2
     - 0.42/0.15
     - 0.84/0.15
     - 3.470 x 30.570
     - PASS
     - PASS

Two more cases must stop the layout with a message: ``narrow`` sets pass fingers of 0.41 um, under the kit's minimum, and ``iso5`` a latch PMOS of 0.7 um, too wide for the pitch. The points are checked for DRC and LVS only. Their benches were not run.

7. Faults
=========

The planted faults of the amplifier are patches under ``tests/faults/`` on the schematic, the layout script, the library of turned strips and the sizes file, and ``signoff run`` applies each to a copy. ``latch_short`` bridges the ``q`` and ``qb`` tracks below the latch and ``input_length`` draws one input finger 0.01 um long, both in the layout only, and LVS fails on each. ``tail_quarter`` removes three of the four tail fingers from the schematic and erases their diffusion from the layout, breaking the mirror, and stays clean in DRC and LVS. delay_ss catches it, with 1009.9 ps at ss_hot on the first read after idle. ``tail_long`` draws the four tail fingers four times as long (0.6 um) through the sizes file, in the schematic and the layout alike, and delay_ss catches it with 914.0 ps. ``wide_slice`` is caught by the row width_sa_latch.

8. Not run
==========

The sense bench at 1.2 V was run once at each corner (section 5) and finds no output edge at ss_hot, and the offset bench at 1.2 V (stretch row offset_low_vdd) gives no figure in any of its 80 samples. The size points were checked for DRC and LVS only. The slice was not tiled with a neighbour, so the shared ring sides and rails were checked only as drawn in one cell. The bit cell's margins and the pattern test come with the read-path slice.
