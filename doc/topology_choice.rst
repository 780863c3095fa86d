..  ----------------------------------------------------------------------
..  topology_choice.rst    Amplifier topology choice and its figures
..  ----------------------------------------------------------------------

===============================
Sense Amplifier Topology Choice
===============================

1. Choice
=========

``sa_latch`` is drawn as the input-isolated latch, grown from candidate iso6 below. Two PMOS pass devices connect ``bl`` and ``blb`` to the input gates ``g1`` and ``g2`` while SAE is low and open as SAE rises, so the channel charge of the input pair is drawn from the small isolated gate nodes and not from the 100 fF bitlines. The gates then follow their channels down, which keeps the input pair at a low overdrive and a high gain while the latch integrates, and the mismatch of the latch pairs is divided by that gain. While SAE is low, ``q``, ``qb``, ``x1`` and ``x2`` are all precharged to the supply. The candidates precharge only ``q`` and ``qb`` and leave ``x1`` and ``x2`` to the latch NMOS pair, about 1.0 V at tt (section 3), which saves the energy of two precharge devices. On the RC-extracted slice that left each read to start from the history of the last write, and reads of held data after a write of the opposite data misread at ff 1.5 V -40 °C, so the drawn block resets ``x1`` and ``x2`` too. Its latch NMOS (0.3 um long), output PMOS (2.0 um) and tail (four fingers of 0.555 um) are then sized for the first read after idle at ss_hot.

The single-tail latch of the reference dissertation (*Design of a high speed and low power Sense Amplifier*, section 3.5.2) puts its input gates on the floating bitlines. Its kickback grows with input gate area (41 mV at tt with a 1/0.5 pair), which caps the input pair near 0.5 um2, and its offset then stays between 17 mV and 28 mV at every latch size tried. The best single-tail candidate meets 3 of the 5 binding rows and the best isolated candidate meets all 5 on the schematic. The input-isolated latch follows the proposed amplifier of the same dissertation (section 3.6).

2. Schematic figures
====================

The table below gives the schematic figures of every candidate at tt (1.8 V, 27 C) and ss_hot (1.5 V, 125 C). The netlists carry the kit's junction areas for one finger but no wiring. Each figure is the worst value that its run printed, and offset is the sigma of 40 mismatch samples at tt. A figure past its limit is marked with an asterisk. The limits are 300 ps (delay_tt), 800 ps (delay_ss), 100 fJ (energy_tt), 50 mV (kickback) and 12 mV (offset_sigma). The misread and pattern rows need the read-path slice and are left out of the count. Sizes are W/L in um for each device of a pair. "x pre." says whether ``x1`` and ``x2`` have precharge devices.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Input
     - Latch N
     - Latch P
     - Tail finger (x4)
     - Pass
     - Hold
     - x pre.
     - delay_tt (ps)
     - delay_ss (ps)
     - energy_tt (fJ)
     - kickback tt / ss (mV)
     - offset (mV)
     - Rows met
   * - st1
     - 1/0.5
     - 1/0.5
     - 0.5/0.5
     - 0.42/0.15
     - none
     - none
     - yes
     - 309.0 *
     - 545.5
     - 91.9
     - 41.2 / 30.7
     - 27.5 *
     - 3 of 5
   * - st2
     - 1/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/0.15
     - none
     - none
     - yes
     - 325.4 *
     - 580.4
     - 116.6 *
     - 40.7 / 30.4
     - 19.7 *
     - 2 of 5
   * - st4
     - 1/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/0.5
     - none
     - none
     - yes
     - 380.7 *
     - 697.8
     - 116.1 *
     - 40.1 / 29.3
     - 18.1 *
     - 2 of 5
   * - st5
     - 1/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/1.0
     - none
     - none
     - yes
     - 466.4 *
     - 873.4 *
     - 116.2 *
     - 39.0 / 27.8
     - 16.7 *
     - 1 of 5
   * - iso1
     - 4/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/0.15
     - 1/0.15
     - 4/1
     - yes
     - 304.8 *
     - 543.9
     - 164.7 *
     - 8.6 / 7.3
     - 12.6 *
     - 2 of 5
   * - iso2
     - 2/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/0.15
     - 1/0.15
     - 4/1
     - yes
     - 306.1 *
     - 544.5
     - 134.6 *
     - 8.6 / 7.3
     - 15.3 *
     - 2 of 5
   * - iso3
     - 4/0.5
     - 4/0.5
     - 1/0.5
     - 0.42/0.15
     - 1/0.15
     - 2/1
     - yes
     - 309.1 *
     - 566.0
     - 184.8 *
     - 8.9 / 7.5
     - 8.0
     - 3 of 5
   * - iso4
     - 4/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/0.15
     - 2/0.15
     - none
     - yes
     - 308.9 *
     - 552.7
     - 120.3 *
     - 22.2 / 17.9
     - 5.7
     - 3 of 5
   * - iso5
     - 4/0.5
     - 2/0.5
     - 0.7/0.5
     - 0.6/0.15
     - 2/0.15
     - none
     - yes
     - 288.8
     - 508.8
     - 119.0 *
     - 22.4 / 18.0
     - 5.7
     - 4 of 5
   * - isoc
     - 4/0.5
     - 4/0.5
     - 1/0.5
     - 0.42/0.3
     - 1/0.15
     - 2/1
     - yes
     - 345.2 *
     - 642.6
     - 183.1 *
     - 9.0 / 7.6
     - 7.7
     - 3 of 5
   * - isoe
     - 4/0.5
     - 4/0.5
     - 1/0.5
     - 0.42/0.15
     - 1/0.15
     - 2/1
     - no
     - 292.9
     - none *
     - 171.6 *
     - 9.0 / 7.8
     - 8.0
     - 3 of 5
   * - isof
     - 2/0.5
     - 4/0.5
     - 1/0.5
     - 0.42/0.15
     - 1/0.15
     - 2/1
     - yes
     - 318.0 *
     - 581.0
     - 158.8 *
     - 9.0 / 7.6
     - 10.9
     - 3 of 5
   * - iso6
     - 2/0.5
     - 1.2/0.35
     - 0.42/0.3
     - 0.42/0.15
     - 1/0.15
     - none
     - no
     - 198.7
     - 337.7
     - 68.6
     - 11.3 / 9.2
     - 8.9
     - 5 of 5

Every candidate has 0.42/0.15 precharge PMOS devices and output inverters of 0.42/0.15 (NMOS) and 0.84/0.15 (PMOS). The hold capacitors of iso1 to isof are NMOS gates on ``g1`` and ``g2``. They keep the isolated gates near VDD, which made the devices behind them discharge harder and cost energy without lowering the offset. isoe drops the ``x1`` and ``x2`` precharge of iso3 and keeps the hold capacitors, and at ss_hot its outputs never reach half VDD (no figure). Without the hold capacitors (iso6) the gates fall further, the reset is complete in every cycle, and the smaller latch and input pairs take the energy below the limit.

3. Extracted figures
====================

The drawn block at the iso6 sizes is signed off by ``signoff run signoff/sense_amp.toml`` on the RC-extracted layout (area 124.0 um2). The table below gives its figures from the CI run of ``make test`` on a clean clone of the commit that moved the sign-off to RC extraction. The C-only figures of the first sign-off are given beside them, because the first delay_tt verdict rested on them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - RC extraction
     - C only (first sign-off)
     - Verdict on RC
   * - offset_sigma
     - 12 mV
     - 9.31 mV
     - 9.84 mV
     - met
   * - delay_tt
     - 300 ps
     - 305.1 / 310.8 ps
     - 290.3 / 294.9 ps
     - missed, in ``signoff/pending``
   * - delay_ss
     - 800 ps
     - 526.7 / 542.1 ps
     - 507.0 / 516.8 ps
     - met
   * - energy_tt
     - 100 fJ
     - 102.2 / 108.3 fJ
     - 102.7 / 108.5 fJ
     - missed, in ``signoff/pending``
   * - kickback
     - 50 mV
     - 12.0 mV
     - 12.1 mV
     - met

The offset figure on RC comes from the offset bench that decides each read at the end of the 1 ns SAE window and reports the mean of its two decision edges. The first sign-off decided each read 8 ns after SAE. Wiring adds about 40 fJ and 105 ps at tt to the schematic figures (65.1 fJ to 68.7 fJ and 206 ps), and wire resistance alone about 16 ps. The extracted wiring capacitance, summed over the pieces of each net, is 5.12 fF on ``q`` and 5.00 fF on ``qb``, 2.13 fF on ``x1`` against 1.45 fF on ``x2``, 3.37 fF and 3.41 fF on ``g1`` and ``g2``, and 1.19 fF and 1.20 fF on ``dout`` and ``doutb``.

``tclsh design/sa_latch/candidates/energy_split.tcl`` reruns the RC-extracted tt sense bench with a 0 V source in the supply of each precharge, latch and output PMOS device, so the extracted supply wiring is kept. It gives the split below. The rest is the supply charge that no PMOS group draws (well and junction charge).

.. list-table::
   :header-rows: 1

   * - Cycle
     - Precharge (fJ)
     - Latch PMOS (fJ)
     - Output PMOS (fJ)
     - Rest (fJ)
     - Total (fJ)
   * - 1
     - 60.7
     - 17.2
     - 25.3
     - -1.0
     - 102.2
   * - 2
     - 64.2
     - 17.6
     - 25.6
     - 0.8
     - 108.3

The precharge devices restore the losing latch node from ground and ``x1``, ``x2`` and ``tail`` from about 0 V to 1.0 V (0.99 V, 1.01 V and 0.96 V just before SAE in cycle 1, as the same script prints). The latch PMOS pair restores the winning node, which dips to 1.14 V before the latch regenerates, and the output PMOS devices charge the 5 fF load and the wiring of one output.

Two of these figures were checked by hand. The inner nodes can rise only to VDD less the latch NMOS threshold with its body effect (about 0.75 V at 1 V source to body), so about 1.05 V against the 0.99 V to 1.01 V simulated. One output switches per read, and its node holds the 5 fF load, 1.2 fF of extracted wiring and about 0.7 fF of drain junctions, so C V² is 6.9 fF x (1.8 V)² = 22.4 fJ against the 25.3 fJ simulated, where the rest is crowbar current while ``q`` passes mid-rail.

Four resizings of the drawn block were tried to bring the energy under 100 fJ. Each was built in a copy of the project with the listed change to the sizes file and run with ``signoff run signoff/sense_amp.toml --only drc,lvs,pex,spec`` on RC extraction, with the offset bench of this commit. None meets every row, so the block stays at the iso6 sizes. Try A meets delay_tt and energy_tt on RC, but its smaller latch pairs raise the offset to 17.3 mV.

.. list-table::
   :header-rows: 1

   * - Try
     - Change from iso6
     - offset (mV)
     - delay_tt (ps)
     - energy_tt (fJ)
   * - A
     - latch N 0.84/0.25, latch P 0.42/0.15, output PMOS 0.63
     - 17.3 *
     - 292.7
     - 97.2
   * - B
     - latch P 0.42/0.15, output PMOS 0.63
     - 11.8
     - 322.5 *
     - 104.7 *
   * - C
     - input 1.6/0.5
     - 15.6 *
     - 329.8 *
     - 105.9 *
   * - E
     - latch P 0.42/0.25
     - 14.1 *
     - 309.1 *
     - 107.9 *

Two layouts were also tried at the iso6 sizes, both on C-only extraction at the first sign-off. The committed one runs every track only as far as the pins it joins, against 9.8 fF and 9.5 fF on ``q`` and ``qb`` on a first layout drawn for the larger devices of iso5. A second layout, built in a scratch copy and not kept, moved the SAE trunks to metal4 at the cell edges, kept a free track between ``q`` and ``qb`` and reordered the PMOS row. It halved the coupling of ``q`` and ``qb`` to SAE but left their mutual coupling at 1.1 fF, which the free track changed by only 0.15 fF, and gave 104.3 fJ and 104.4 fJ with 302 ps on its heavier side, so it missed delay_tt instead. Scaling couplings in a copy of the extracted netlist showed about 6 fJ for each fF between SAE and ``g1`` or ``g2`` and 4 fJ to 7 fJ for each fF between an output and ``q`` or a gate node, so each move that helped ``q`` cost energy elsewhere. energy_tt stays open in ``signoff/pending`` at 108.3 fJ and delay_tt at 310.8 ps, both until the layout is redrawn at the bit cell pitch.

3.1 Review draws of the offset
------------------------------

The CI seeds are fixed, so the offset row was also drawn on a new seed and on 200 samples, both on the RC-extracted layout with the offset bench of this commit. The table below gives the three figures. The 95% upper bound on sigma is taken from the chi-squared distribution of the sample variance.

.. list-table::
   :header-rows: 1

   * - Draw
     - Samples
     - Sigma (mV)
     - Mean (mV)
     - 95% upper bound on sigma (mV)
     - Command
   * - CI seeds
     - 40
     - 9.31
     - 3.2
     - 11.5
     - ``signoff run signoff/sense_amp.toml`` (the CI run)
   * - new seed
     - 40
     - 13.39 *
     - 2.1
     - 16.5
     - ``signoff sim signoff/sense_amp.toml offset --corner tt --samples 40 --seed 20261225``
   * - more samples
     - 200
     - 11.03
     - 2.5
     - 12.0
     - ``signoff sim signoff/sense_amp.toml offset --corner tt --samples 200``

Over 200 samples the sigma is 11.03 mV, so the row holds by about 8%, against the 22% that the CI seeds show, and a fresh 40-sample draw can miss 12 mV, as the new seed does. The dead band at 1 ns is 4.6 mV to 11.8 mV over the 200 samples. With mismatch off (``signoff sim signoff/sense_amp.toml offset --corner tt --samples 0``) the extracted layout gives a nominal offset of +1.81 mV and a dead band of 7.96 mV, where the schematic gives 0.00 mV with a dead band of 0.88 mV (the same command with ``--schematic``), so the wiring asymmetry of section 3 sets the nominal offset. The offset margin stays open in ``signoff/pending`` until the 500-sample run shows it.

4. Quarter tail
===============

With three of the four tail fingers removed (the ``tail_quarter`` fault), the schematic gives 447.9 ps at ss_hot (candidate iso6q of ``candidates.tcl``, 247.1 ps at tt) and the RC-extracted layout 698.8 ps and 716.4 ps (the fault's own run in ``signoff run``, 684.8 ps on C-only extraction). Both are inside the 800 ps limit, so delay_ss did not catch the fault on the first layout. On the redrawn layout the fault reaches 807.7 ps, and delay_ss catches it (the amplifier layout document, section 7). The tail is not slowed to catch it.

5. How the figures were made
============================

The candidate netlists are written by ``design/sa_latch/candidates/candidates.tcl``. Each figure of candidate NAME in section 2 comes from one of these commands, run from the project root on the candidate netlist:

.. code-block:: sh

   signoff sim signoff/sense_amp.toml sense    --corner tt     --schematic -D netlist=design/sa_latch/candidates/NAME.spice
   signoff sim signoff/sense_amp.toml sense    --corner ss_hot --schematic -D netlist=design/sa_latch/candidates/NAME.spice
   signoff sim signoff/sense_amp.toml kickback --corner tt     --schematic -D netlist=design/sa_latch/candidates/NAME.spice
   signoff sim signoff/sense_amp.toml kickback --corner ss_hot --schematic -D netlist=design/sa_latch/candidates/NAME.spice
   signoff sim signoff/sense_amp.toml offset   --corner tt     --schematic --samples 40 -D netlist=design/sa_latch/candidates/NAME.spice

``make topology`` runs all of them through ``design/sa_latch/candidates/table.tcl`` and prints the table, on the benches of this commit. The table also holds the quarter-tail runs isoq, iso5q and iso6q, which are not candidates.
