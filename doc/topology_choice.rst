..  ----------------------------------------------------------------------
..  topology_choice.rst    Amplifier topology choice and its figures
..  ----------------------------------------------------------------------

==============================
Sense Amplifier Topology Choice
==============================

1. Choice
=========

``sa_latch`` is drawn as the input-isolated latch (candidate iso5 below). Two PMOS pass devices connect ``bl`` and ``blb`` to the input gates ``g1`` and ``g2`` while SAE is low and open as SAE rises, so the input devices' channel charge is drawn from the small isolated gate nodes and not from the 100 fF bitlines. The gates then follow their channels down, which keeps the input pair at a low overdrive and a high gain while the latch integrates, so the latch NMOS pair's mismatch is divided by a larger gain than in the single-tail latch. On the schematic this candidate meets every binding row that the amplifier alone can be judged on.

The single-tail latch of the reference dissertation (*Design of a high speed and low power Sense Amplifier*, section 3.5.2) puts its input gates on the floating bitlines. Its kickback grows with input gate area (about 41 mV at tt with a 1/0.5 pair), which caps the input pair near 0.5 um2, and then the offset stays between 19 mV and 32 mV at every latch size tried. The input-isolated latch follows the proposed amplifier of the same dissertation (section 3.6).

2. Figures behind the choice
============================

The table below gives the schematic figures of every candidate, at tt (1.8 V, 27 C) and ss_hot (1.5 V, 125 C). Each figure is the worst value that its run printed. Offset is the sigma of 40 mismatch samples at tt. A figure past its limit is marked with an asterisk. The limits are 300 ps (delay_tt), 800 ps (delay_ss), 100 fJ (energy_tt), 50 mV (kickback) and 12 mV (offset_sigma).

.. list-table::
   :header-rows: 1

   * - Candidate
     - Input
     - Latch N
     - Latch P
     - Tail finger (x4)
     - Pass
     - Hold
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
     - 289.4
     - 509.8
     - 82.4
     - 41.3 / 31.3
     - 32.4 *
     - 4 of 5
   * - st2
     - 1/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/0.15
     - none
     - none
     - 296.2
     - 523.0
     - 103.6 *
     - 40.8 / 31.1
     - 22.0 *
     - 3 of 5
   * - st4
     - 1/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/0.5
     - none
     - none
     - 347.1 *
     - 624.1
     - 104.2 *
     - 40.2 / 30.4
     - 20.7 *
     - 2 of 5
   * - st5
     - 1/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/1.0
     - none
     - none
     - 426.6 *
     - 779.8
     - 105.3 *
     - 39.1 / 29.3
     - 19.0 *
     - 2 of 5
   * - iso1
     - 4/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/0.15
     - 1/0.15
     - 4/1
     - 287.0
     - 507.4
     - 142.4 *
     - 8.7 / 7.4
     - 16.3 *
     - 3 of 5
   * - iso2
     - 2/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/0.15
     - 1/0.15
     - 4/1
     - 284.4
     - 502.1
     - 118.5 *
     - 8.7 / 7.4
     - 18.7 *
     - 3 of 5
   * - iso3
     - 4/0.5
     - 4/0.5
     - 1/0.5
     - 0.42/0.15
     - 1/0.15
     - 2/1
     - 282.2
     - 506.2
     - 155.9 *
     - 9.2 / 7.7
     - 10.5
     - 4 of 5
   * - iso4
     - 4/0.5
     - 2/0.5
     - 1/0.5
     - 0.42/0.15
     - 2/0.15
     - none
     - 290.1
     - 512.5
     - 94.5
     - 24.5 / 20.1
     - 6.1
     - 5 of 5
   * - isoc
     - 4/0.5
     - 4/0.5
     - 1/0.5
     - 0.42/0.3
     - 1/0.15
     - 2/1
     - 313.5 *
     - 569.0
     - 155.0 *
     - 9.3 / 7.8
     - 10.2
     - 3 of 5
   * - isoe
     - 4/0.5
     - 4/0.5
     - 1/0.5
     - 0.42/0.15
     - 1/0.15
     - 2/1
     - 261.9
     - 521.0
     - 149.0 *
     - 9.1 / 7.8
     - 9.9
     - 4 of 5
   * - isof
     - 2/0.5
     - 4/0.5
     - 1/0.5
     - 0.42/0.15
     - 1/0.15
     - 2/1
     - 284.7
     - 510.5
     - 135.5 *
     - 9.2 / 7.7
     - 13.2 *
     - 3 of 5
   * - iso5
     - 4/0.5
     - 2/0.5
     - 0.7/0.5
     - 0.6/0.15
     - 2/0.15
     - none
     - 273.0
     - 479.0
     - 93.0
     - 24.8 / 20.3
     - 6.2
     - 5 of 5

Every candidate has four 0.42/0.15 precharge PMOS devices on ``q``, ``qb``, ``x1`` and ``x2`` except isoe, which leaves out the two on ``x1`` and ``x2``, and output inverters of 0.42/0.15 (NMOS) and 0.84/0.15 (PMOS). Sizes are W/L in um for each device of a pair. The misread and pattern rows need the read-path slice and are left out of the count for every candidate.

iso5 is iso4 with a wider tail and a narrower latch PMOS pair, which takes 17 ps off the tt delay to leave margin for the wiring of the layout. The hold capacitors of iso1 to isof keep the isolated gates near VDD, which made the devices behind them discharge harder and cost energy without lowering the offset.

3. Quarter tail
===============

With three of the four tail fingers removed, the drawn sizes give 589.2 ps at ss_hot (candidate iso5q), short of the 800 ps limit, so the ``tail_quarter`` fault is expected to go uncaught on the schematic. iso3 with a quarter tail (isoq) reached 855.6 ps, but iso3 misses energy by more than half. The tail is not slowed to catch the fault.

.. list-table::
   :header-rows: 1

   * - Candidate
     - delay_tt (ps)
     - delay_ss (ps)
     - energy_tt (fJ)
     - kickback tt / ss (mV)
     - offset (mV)
   * - isoq
     - 458.4
     - 855.6
     - 136.3
     - 9.0 / 7.6
     - 9.7
   * - iso5q
     - 327.1
     - 589.2
     - 87.1
     - 24.0 / 19.6
     - 6.4

4. How the figures were made
============================

The candidate netlists are written by ``design/sa_latch/candidates/candidates.tcl``. Each figure of candidate NAME comes from one of these commands, run from the project root on the schematic netlist:

.. code-block:: sh

   signoff sim signoff/sense_amp.toml sense    --corner tt     --schematic -D netlist=design/sa_latch/candidates/NAME.spice
   signoff sim signoff/sense_amp.toml sense    --corner ss_hot --schematic -D netlist=design/sa_latch/candidates/NAME.spice
   signoff sim signoff/sense_amp.toml kickback --corner tt     --schematic -D netlist=design/sa_latch/candidates/NAME.spice
   signoff sim signoff/sense_amp.toml kickback --corner ss_hot --schematic -D netlist=design/sa_latch/candidates/NAME.spice
   signoff sim signoff/sense_amp.toml offset   --corner tt     --schematic --samples 40 -D netlist=design/sa_latch/candidates/NAME.spice

``make topology`` runs all of them through ``design/sa_latch/candidates/table.tcl`` and prints the table. The figures above are from that script, run on the benches of this commit. They are schematic figures, and the extracted figures of the drawn block are in the sign-off report.
