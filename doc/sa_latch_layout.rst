..  ----------------------------------------------------------------------
..  sa_latch_layout.rst    Layout of the amplifier in stacked rows
..  ----------------------------------------------------------------------

======================================
Sense Amplifier Layout in Stacked Rows
======================================

1. Floorplan
============

``sa_latch`` is laid out by ``design/sa_latch/sa_latch_layout.tcl``, which paints every device from the sizes file with the procedures of ``layout/strips.tcl``. The devices stand in rows of shared diffusion, stacked from the array side down, with a channel of metal1 stubs between each pair of rows and vertical metal2 trunks that join the channels. The rows are listed below from the top of the cell.

.. list-table::
   :header-rows: 1
   :widths: 14 8 44 34

   * - Row
     - Type
     - Columns and gates, left to right
     - Notes
   * - pass
     - PMOS
     - ``bl`` MPA1 ``g1`` | ``g2`` MPA2 ``blb``
     - gates on SAE; ``bl`` and ``blb`` leave at the top edge
   * - precharge
     - PMOS
     - ``q`` MR0 ``vdd`` MR1 ``qb``
     - both gates on one poly bar
   * - latch_p
     - PMOS
     - ``vdd`` D ``q`` MP1 ``vdd`` MP2 ``qb`` D ``vdd``
     - a dummy at each end
   * - output_p
     - PMOS
     - ``dout`` MOP1 ``vdd`` MOP2 ``doutb``
     - beside the latch rows
   * - output_n
     - NMOS
     - ``dout`` MON1 ``vss`` MON2 ``doutb``
     - beside the latch rows
   * - latch_a
     - NMOS
     - ``vss`` D ``q`` ML1 ``x1`` | ``x2`` ML2 ``qb`` D ``vss``
     - latch NMOS, row A
   * - latch_b
     - NMOS
     - ``vss`` D ``qb`` ML2 ``x2`` | ``x1`` ML1 ``q`` D ``vss``
     - latch NMOS, row B
   * - input_a
     - NMOS
     - ``vss`` D ``x1`` MI1 ``tail`` MI2 ``x2`` D ``vss``
     - input pair, row A
   * - input_b
     - NMOS
     - ``vss`` D ``x2`` MI2 ``tail`` MI1 ``x1`` D ``vss``
     - input pair, row B
   * - tail
     - NMOS
     - ``vss`` MT ``tail`` MT ``vss`` MT ``tail`` MT ``vss``
     - four fingers on one poly bar

.. figure:: sa_latch.png
   :width: 130px

   The redrawn amplifier, rendered from its GDS with the kit's KLayout layer properties by ``make views`` (``layout/render.py``). The array side is at the top.

The input and latch NMOS pairs are each split into two units and placed AB over BA, so a mirror about the cell's vertical axis maps every A unit onto a B unit and the two units of a device share a centroid with the other device's. The latch PMOS pair has W = 0.42 um, the kit minimum, so it cannot be split; it is placed mirror-symmetric in one row between dummies. Every dummy (D) shares the end diffusion of its row, has its gate tied to the row's supply on li and appears in the schematic (MDI1, MDI2, MDL1, MDL2, MDP1, MDP2), because its drain is a signal net and LVS cannot drop it. A ptap ring closes around the NMOS rows and an ntap ring around the n-well, each with a bar at the top and the bottom and tap strips at the sides, tied on metal1 at the bars.

2. Mirrored routing
===================

Every trunk has a mirror partner about the axis, and the trunks are placed as follows: ``tail`` on the axis, ``x1`` and ``x2`` (and in the output rows ``dout`` and ``doutb``) at ±0.45 um, ``q`` and ``qb`` at ±0.90 um, ``g1`` and ``g2`` at ±1.42 um, a ``vss`` shield at ±1.79 um and SAE over the ring sides at ±2.135 um. SAE is therefore never between ``q`` and ``qb`` and never beside one net of a pair only. The shield was added after the offset bench with mismatch off read +19 mV, of which 18 mV went away when the SAE couplings of ``g1`` and ``g2`` were removed from a copy of the extracted netlist. SAE swings by the full supply while the input gates float, so even a matched coupling of 1.5 fF kicks the gates by about 180 mV.

Because of the common centroid, one row of each pair connects across the axis, so two mirror stubs of a pair cross in its channel on two levels. The levels are assigned so that the crossing is mirror-consistent:

- crossing pairs take nested levels, longest outermost, so that ``q`` runs beside ``x1`` where ``qb`` runs beside ``x2``;
- the pair that took the lower level in one channel takes the upper level in the next;
- the li drop of each stub runs as far as that of its mirror stub, and the two trunks of a pair span the same height;
- a free level separates a channel half with crossing stubs from the other half where that half holds stubs of other nets.

An XOR of the GDS against its own mirror image differs only in the metal1 stubs, contacts and vias of the five channels where a pair crosses, each by one level (0.40 um).

3. Checks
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
     - 5.583
     - 5.661
     - -1.40
     - -0.048 (``g1``/``g2``)
     - PASS
   * - ``x1``/``x2``
     - 3.067
     - 3.053
     - +0.46
     - +0.044 (``g1``/``g2``)
     - PASS
   * - ``g1``/``g2``
     - 5.688
     - 5.715
     - -0.47
     - -0.051 (``tail``)
     - PASS
   * - ``dout``/``doutb``
     - 0.853
     - 0.853
     - -0.01
     - 0.000
     - PASS
   * - ``bl``/``blb``
     - 0.485
     - 0.485
     - 0.00
     - 0.000
     - PASS

With mismatch off the extracted layout gives a nominal offset of +0.05 mV and a dead band of 13.7 mV (``signoff sim signoff/sense_amp.toml offset --corner tt --samples 0``). The first layout gave +1.81 mV as the sum of about +23 mV from ``x1`` and -22 mV from the ``q`` and ``qb`` couplings. The dead band is wider than the first layout's 7.96 mV. Removing the ``q`` to ``qb`` coupling (1.26 fF) from a copy of the extracted netlist narrows it to 4.9 mV.

4. Width and pitch
==================

The amplifier is 4.78 um wide and 25.09 um high (119.9 um\ :sup:`2`), measured on the GDS bounding box, where the implants that Magic adds reach 0.125 um past the painted ring. The bit cell ``sram_6t`` came out 1.47 um wide, so two columns give a pitch of 2.94 um and the amplifier is 1.84 um too wide. The widest rows are the input rows, whose four gates of 0.5 um and five contact columns need 3.41 um of diffusion, and the ring sides add 1.12 um. A row of this kind cannot reach 2.94 um at the iso6 sizes. Turning the devices so that their gates run across the column, with the fingers of each pair stacked along it, would fit, but the strip procedures do not draw that yet, so ``release1:cell:sa_latch_pitch`` stays open in ``signoff/pending``.

The width is bound in two places. The specification table prints ``sa_latch.width_um`` and ``sram_6t.width_um`` in the stretch rows width_sa_latch and width_sram_6t, and ``layout/check_pitch.tcl`` holds the amplifier to two cell widths from the figures of the last ``signoff run`` in ``make test``. A FAIL stands as a listed miss only while ``release1:cell:sa_latch_pitch`` is in ``signoff/pending``, and a report that cannot be read fails. The bound is an own check because ``signoff/pending`` may not hold a row of the specification table that the locked list does not name.

5. First and new layout
=======================

The table below sets the first layout (commit e445f75) beside this one, both at the iso6 sizes and on RC extraction. Each figure names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure
     - First layout
     - Redrawn layout
     - Run
   * - Width x height (um), GDS bounding box
     - 9.50 x 13.05
     - 4.78 x 25.09
     - ``signoff run``, figure ``sa_latch.width_um``
   * - Area (um\ :sup:`2`, stretch row area at most 120)
     - 124.0
     - 119.9
     - ``signoff run``, figure ``sa_latch.area_um2``
   * - Wiring of ``q`` / ``qb`` (fF)
     - 5.12 / 5.00
     - 5.51 / 5.60
     - ``make symmetry``
   * - Wiring of ``x1`` / ``x2`` (fF)
     - 2.13 / 1.45
     - 2.98 / 2.96
     - ``make symmetry``
   * - Wiring of ``g1`` / ``g2`` (fF)
     - 3.37 / 3.41
     - 5.48 / 5.51
     - ``make symmetry``
   * - Wiring of ``dout`` / ``doutb`` (fF)
     - 1.20 / 1.20
     - 0.85 / 0.85
     - ``make symmetry``
   * - Wiring of ``bl`` / ``blb`` (fF)
     - 0.41 / 0.40
     - 0.49 / 0.49
     - ``make symmetry``
   * - Symmetry check
     - FAIL (``q``/``qb``, ``x1``/``x2``, ``g1``/``g2``)
     - PASS
     - ``make symmetry``
   * - Nominal offset, dead band (mV)
     - +1.81, 7.96
     - -0.20, 14.06
     - ``signoff sim ... offset --samples 0``
   * - Offset sigma, CI seeds, 40 samples (mV, limit 12)
     - 9.31
     - 17.46 *
     - ``signoff run``
   * - Offset sigma, CI seeds, 200 samples (mV)
     - 11.03
     - 17.09 *
     - ``signoff sim ... offset --samples 200``
   * - Offset sigma, new seed (mV)
     - 13.39 * (40 samples, seed 20261225)
     - 16.04 * (200 samples, seed 20261226)
     - ``signoff sim ... offset --samples N --seed S``
   * - delay_tt (ps, limit 300)
     - 305.1 / 310.8 *
     - 345.6 / 346.3 *
     - ``signoff run``
   * - delay_ss (ps, limit 800)
     - 526.7 / 542.1
     - 613.0 / 617.3
     - ``signoff run``
   * - energy_tt (fJ, limit 100)
     - 102.2 / 108.3 *
     - 102.9 / 106.0 *
     - ``signoff run``
   * - Kickback, worst corner (mV, limit 50)
     - 12.0
     - 10.3
     - ``signoff run``
   * - Sense at 1.2 V, tt (ps, ``dout`` / ``doutb``)
     - 813.5 / none
     - none / none
     - ``signoff sim ... sense --corner tt --at vdd=1.2``
   * - Sense at 1.2 V, ss_hot (ps)
     - 966.7 / none
     - none / none
     - ``signoff sim ... sense --corner ss_hot --at vdd=1.2``
   * - Sense at 1.2 V, ff_cold (ps)
     - 621.9 / 685.7
     - 918.6 / 1000.8
     - ``signoff sim ... sense --corner ff_cold --at vdd=1.2``

An asterisk marks a figure past its limit, and "none" a read whose output found no 50% crossing in its cycle. The first layout's figures come from the runs recorded in section 3 of the topology choice and, for the sense bench at 1.2 V, from the same ``signoff sim`` command on its RC extraction at commit e445f75. The redrawn layout's figures come from ``signoff run signoff/sense_amp.toml`` and the commands named, on this commit.

The redraw removed the asymmetry, met the area row and the symmetry check, and lowered the kickback, but it is slower and its offset is wider. The table below splits the wiring cost of the redrawn layout at tt. Each line zeroes one group of wiring capacitors in a copy of the RC-extracted netlist and reruns the bench decks that ``signoff sim`` wrote (ngspice on ``run.sp`` with the edited ``cells.spice``).

.. list-table::
   :header-rows: 1

   * - Copy of the extracted netlist
     - delay_tt (ps)
     - energy_tt (fJ)
     - Dead band (mV)
   * - as extracted
     - 345.6 / 346.3
     - 102.9 / 106.0
     - 14.06
   * - all wiring capacitance removed
     - 231.3 / 232.0
     - 67.2 / 70.6
     - 1.22
   * - ``q`` and ``qb`` wiring removed
     - 234.0 / 234.2
     - 81.2 / 84.4
     - 0.59
   * - ``q`` to ``qb`` coupling removed
     - 309.2 / 310.1
     - 96.7 / 99.7
     - 4.69
   * - wire resistance removed
     - 314.6 / 315.4
     - 105.0 / 107.9
     - 12.74

So the wiring of ``q`` and ``qb`` sets delay, energy and dead band, and their mutual coupling (1.25 fF) sets most of the dead band. The latch then decides late within the 1 ns window, and its own mismatch weighs more in the input-referred offset. The same 40 CI samples with all wiring capacitance removed give a sigma of 9.1 mV against 17.46 mV. Each latch NMOS row, drawn alone with its channels and trunks and extracted by Magic with ``q`` and ``qb`` labelled, carries 0.33 fF to 0.36 fF between ``q`` and ``qb``, so the two rows hold 0.67 fF of the 1.25 fF. In one row, about 0.18 fF lies between the two gate stubs that cross in its channel and about 0.07 fF between each gate and the drain column beside it. Spreading the crossing stubs one level further apart lowered one row from 0.36 fF to 0.31 fF and left the whole layout at 1.25 fF, so it was not kept. The next step is a latch row whose cross-coupling is joined locally, each gate to the drain of the other row that lies on its own side, so that only one stub per net crosses the axis. The edited netlist copies and the single-row layouts of this section were made by scratch scripts that are not kept in the project.

Four routings were tried on RC before this one landed, each at the iso6 sizes: metal2 trunks 0.26 um wide at 0.40 um pitch (380.0 ps and 384.8 ps, 116.8 fJ and 120.9 fJ), narrow trunks with SAE over the ring (351.4 ps to 361.5 ps, 106.9 fJ to 113.2 fJ, nominal offset +56 mV), the precharge and latch PMOS in one row (339.1 ps to 356.8 ps, 4.95 um wide), and the shield and nested levels of this layout with a free level in every crossing channel (346.0 ps, 119.4 um\ :sup:`2` painted, 125.6 um\ :sup:`2` with implants). After it, five more changes were tried and not kept: ``q`` and ``qb`` on metal3 (349.7 ps, 1.58 fF between them), ``g1`` and ``g2`` on metal3 (346.6 ps, dead band 13.0 mV, 108.1 fJ), the latch and output rows turned so that no gate pads face each other (372.8 ps, 6.14 fF on ``q``), only the output PMOS row turned (360.0 ps) and the ``q`` and ``g`` trunks swapped (361.6 ps, dead band 12.7 mV). The two metal3 trials still had DRC errors when they were dropped.

6. Size points
==============

The layout script draws any size point of the search grid. ``tests/points.test`` builds two more points from ``tests/cases`` and signs off DRC and LVS on each with ``signoff run signoff/sense_amp.toml --only drc,lvs -D point=-NAME -D build=build/points/NAME``.

The table below gives the two points and their result (``tclsh tests/points.tcl``).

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
   * - iso5
     - 4.0/0.5
     - 2.0/0.5
     - 0.7/0.5
     - 0.6/0.15
     - 2.0/0.15
     - 5.340 x 29.345
     - PASS
     - PASS
   * - small
     - 1.2/0.35
     - 0.84/0.25
     - 0.42/0.2
     - 0.42/0.15
     - 0.84/0.15
     - 4.560 x 23.765
     - PASS
     - PASS

A third case, ``tests/cases/sa_latch_sizes_narrow.tcl``, sets an input unit of 0.41 um and must stop the layout with a message that names the sizes file. The points are checked for DRC and LVS only. Their benches were not run.

7. Faults
=========

The three planted faults of the amplifier are patches under ``tests/faults/`` on the new layout script, and ``signoff run`` applies each to a copy. ``latch_short`` puts the ``qb`` trunk on the ``q`` track and ``input_length`` draws one unit of MI1 0.01 um long, both in the layout only, and LVS fails on each. ``tail_quarter`` removes three of the four tail fingers from the schematic and the layout. Its copy reaches 803.6 ps and 807.7 ps at ss_hot against 614.7 ps and 618.6 ps without the fault, so delay_ss (800 ps) catches it, by about 1%. On the first layout the same fault reached 716.4 ps and was not caught. ``signoff run`` reports the three faults caught (faults 3 of 3 passed).

8. Not run
==========

The layout was not redrawn with the devices turned across the column, so the pitch row stays open. The sense bench at 1.2 V was run once for each layout and corner, and the offset bench at 1.2 V (stretch row offset_low_vdd) gives figures at ff_cold only. The size points were checked for DRC and LVS only. The bit cell's margins and the pattern test come with the read-path slice.
