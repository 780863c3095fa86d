..  ----------------------------------------------------------------------
..  design_review.rst    Findings of the design reviews and their cover
..  ----------------------------------------------------------------------

=========================================
Sense Amplifier Design Review Findings
=========================================

1. Findings
===========

The table below holds the nine findings of the first design review of the plan, in the order of that review, followed by the cases of the second review (R1 to R3). Each row gives the failing case, its severity, the fix or the reason for none, and what covers it: a file, a make target or a signoff row (``sense_amp:spec:ROW``). Rows whose part comes with a later part of the project name that part.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 33 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A 4/0.5 input pair on floating 100 fF lines draws its channel charge from the bitline gate when the tail turns on, and pulls the line down by 170 mV, about three times the 50 mV limit.
     - high
     - The isolated latch is drawn. Pass devices disconnect the bitlines from the input gates as SAE rises, so the channel charge is drawn from the isolated gates, and the extracted kickback is 12.1 mV. The kickback bench floats both lines from 100 ps before SAE and reports the largest excursion up or down, for both polarities. The kickback procedure of the sizing tool comes with the sizing tool (``sizing/``).
     - ``tests/benches.test`` cases kickback-down (single-tail candidate, excursion down) and kickback-up (drawn block, excursion up); ``sense_amp:spec:kickback`` at all corners on the extracted layout.
   * - 2
     - The single-tail latch cannot meet offset and energy together, and the plan did not say what the search does when nothing meets every row.
     - high
     - Confirmed by the topology runs (section 2 of the topology choice). No single-tail candidate meets both 12 mV and 100 fJ. The isolated latch meets every binding row on the schematic, and on the extracted layout it meets offset, delay and kickback and misses energy (108.5 fJ), which stays open in ``signoff/pending`` with its figure. Four resizings of the drawn block each traded energy against offset or delay (section 3 of the topology choice). The sizing tool's trade-off print and its non-zero exit come with the sizing tool (``sizing/``).
     - ``make topology`` (``design/sa_latch/candidates/table.tcl``); ``sense_amp:spec:energy_tt`` and ``sense_amp:spec:offset_sigma`` on the extracted layout.
   * - 3
     - A quarter of a 1 um tail is below the smallest model bin, so the planted copy crashes instead of failing on delay.
     - high
     - The tail is four separate fingers of 0.42/0.15. The patch ``tests/faults/tail_quarter.patch`` deletes three fingers in the schematic and the layout, and its copy simulates with no error. The quarter tail reaches 684.8 ps at ss_hot, inside the 800 ps limit, so the fault is not caught and stays listed. The tail is not slowed to catch it.
     - ``[[fault]]`` tail_quarter (fails ``spec:delay_ss``, not caught, ``sense_amp:faults:tail_quarter`` in ``signoff/pending``); ``tests/benches.test`` case tail-quarter-log (no ngspice error in the copy's log).
   * - 4
     - Opening the equaliser's gate leaves a floating gate with no DC path, and ngspice stops on the operating point.
     - high
     - Part of the precharge stage (``sa_precharge``), which is not built yet. The patch will open the channel at one terminal and keep the gate driven.
     - ``release1:fault:equalise_open`` in ``signoff/pending``.
   * - 5
     - One precharge stage per two-column slice leaves the unselected column at a written level, and a half-selected cell flips.
     - high
     - Part of the precharge stage and the slice (``sa_precharge``, ``sa_column``), not built yet. Every column gets its own stage on the array side of the mux, driven by ``pre_b`` whatever the mux selects.
     - ``sense_amp:spec:pattern`` at all corners, pending until the slice exists.
   * - 6
     - A bisection that moves one bound per step returns a range end when the decision never flips, so shorted outputs give sigma 0 and pass.
     - medium
     - The offset bench decides both ends of its range first and prints nothing when they agree, decides on ``dout`` - ``doutb``, prints nothing when any read is undecided (less than 0.8 VDD apart 8 ns after SAE), and takes 12 steps over ±200 mV.
     - ``tests/benches.test`` cases offset-known, offset-narrow and offset-latch-short; ``sense_amp:spec:offset_sigma``.
   * - 7
     - One Pelgrom coefficient per device type misses short devices by up to 2.4 times.
     - medium
     - Part of the sizing tool's characterisation (``char/``), not built yet.
     - ``release1:tool:pelgrom`` in ``signoff/pending``.
   * - 8
     - The 1.2 V failure probability from 40 samples is uncertain by about 100 times.
     - medium
     - Part of the failure probability study, not built yet. P is to be printed with its 95% upper bound.
     - ``release1:study:failure_probability`` in ``signoff/pending``.
   * - 9
     - The CI budget for faults was too low.
     - medium
     - The budget plans 15 minutes for faults and 48 minutes in all. This block has three faults, each a rebuilt and extracted copy.
     - The CI run's own time, read from its log.
   * - R1
     - If no column is selected during precharge, the muxed pair is cut off from both precharge stages and keeps the last write data. When a column is then selected, charge sharing leaves about 85 mV of old data against the developed 100 mV.
     - high
     - Part of the column mux (``sa_colmux``), not built yet. The mux's description carries the rule: exactly one column stays selected through every precharge, and ``sel`` changes only at the start of a precharge.
     - ``release1:cell:sa_colmux:precharge_select`` in ``signoff/pending``; a misread sequence with a write just before the precharge, when the slice exists.
   * - R2
     - The slice exposes only the muxed pair, so a bench may put the 100 fF bitline load on ``mbl`` and ``mblb``. The mux resistance is then hidden from the amplifier's kick, and the unselected column keeps only four cells' capacitance, so the misread and pattern rows can pass on a slice that fails with real bitlines.
     - high
     - Part of the slice (``sa_column``), not built yet. Its description carries the rule: all four column lines are exposed and loaded to 100 fF on the array side, the 100 mV is developed there, and no capacitor is placed on the muxed pair.
     - ``release1:cell:sa_column:array_side_load`` in ``signoff/pending``.
   * - R3
     - When no sizing point meets every row, a tool that writes no sizes file leaves the schematic and the layout with nothing to read, so the rows that are met can't be signed off either. The extracted block already misses energy (108.5 fJ), so this case is likely.
     - high
     - Part of the sizing tool (``sizing/``), not built yet. Its description carries the rule: the design always builds from the committed sizes file, and an unmet search writes its best point, marked with the missed rows and their figures, beside it and exits non-zero.
     - ``release1:tool:sizing:unmet_rows`` in ``signoff/pending``.
