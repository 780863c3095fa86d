..  ----------------------------------------------------------------------
..  design_review.rst    Findings of the design reviews and their cover
..  ----------------------------------------------------------------------

=========================================
Sense Amplifier Design Review Findings
=========================================

1. Findings
===========

The table below holds the nine findings of the first design review of the plan, in the order of that review, the cases of the second review (R1 to R3), findings 10 to 22 of the review of the first sign-off and of the plan changes it caused, and the cases found on the RC-extracted slice and amplifier (S1 and S2). Each row gives the failing case, its severity, the fix or the reason for none, and what covers it: a file, a make target or a signoff row (``sense_amp:spec:ROW``). Rows whose part comes with a later part of the project name that part.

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
     - The isolated latch is drawn. Pass devices disconnect the bitlines from the input gates as SAE rises, so the channel charge is drawn from the isolated gates, and the RC-extracted kickback is 12.0 mV. The kickback bench floats both lines from 100 ps before SAE and reports the largest excursion up or down, for both polarities. The kickback procedure of the sizing tool (``eq::kickback``) carries the channel charge, and with the kit constants at tt it gives at least 150 mV for a 4/0.5 pair on 100 fF at 1.8 V.
     - ``tests/benches.test`` cases kickback-down (single-tail candidate, excursion down) and kickback-up (drawn block, excursion up); ``sizing/tests/size.test`` case size-kickback-channel; ``sense_amp:spec:kickback`` at all corners on the extracted layout.
   * - 2
     - The single-tail latch cannot meet offset and energy together, and the plan did not say what the search does when nothing meets every row.
     - high
     - Confirmed by the topology runs (section 2 of the topology choice). No single-tail candidate meets both 12 mV and 100 fJ. The isolated latch meets every binding row on the schematic, and on the extracted layout it meets offset, delay_ss and kickback and misses energy (108.3 fJ) and, on RC extraction, delay_tt (310.8 ps), which stay open in ``signoff/pending`` with its figure. Four resizings of the drawn block each traded energy against offset or delay (section 3 of the topology choice). The sizing tool prints the offset and energy front of both topologies. With the wiring of the drawn block no point of either meets every target, so it exits 1 and names the rows missed (the sizing tool document, section 4).
     - ``make topology`` (``design/sa_latch/candidates/table.tcl``); ``sense_amp:spec:energy_tt`` and ``sense_amp:spec:offset_sigma`` on the extracted layout.
   * - 3
     - A quarter of a 1 um tail is below the smallest model bin, so the planted copy crashes instead of failing on delay.
     - high
     - The tail is four separate fingers, two in each half of the slice, now of 0.555/0.15. On the first layout a quarter tail (three fingers of 0.42 um deleted) reached 716.4 ps at ss_hot, inside the 800 ps limit, and on the stacked rows 807.7 ps. The patch ``tests/faults/tail_quarter.patch`` plants the quarter tail as worded: three of the four fingers are removed from the schematic and their diffusion from the layout, which breaks the mirror and stays clean in DRC and LVS. delay_ss catches it with 1009.9 ps at ss_hot on the first read after idle. ``tests/faults/tail_long.patch`` draws the four fingers four times as long through the sizes file, and delay_ss catches it with 914.0 ps. The pattern bench reads every cell right with the quarter tail. The tail is not slowed to catch either.
     - ``[[fault]]`` tail_quarter and tail_long (fail ``spec:delay_ss``); ``tests/benches.test`` cases tail-quarter-log and tail-long-log (no ngspice error in the copy's log).
   * - 4
     - Opening the equaliser's gate leaves a floating gate with no DC path, and ngspice stops on the operating point.
     - high
     - The precharge stage (``sa_precharge``) is drawn. The patch ``tests/faults/equalise_open.patch`` opens the equaliser's channel at its ``blb`` terminal in the schematic and the layout and keeps its gate on ``pre_b``, so the copy simulates. Its RC-extracted stage leaves a full-swing pair 24.6 mV apart after the 1.5 ns window at ss_hot, and the row precharge_restore (10 mV) catches it. On the misread bench of the slice the fault lowers the least margin at ss_hot from 92.1 mV to 80.8 mV, and every read of the 40 samples is still right, so misread_ss does not show it (the read path document, section 6).
     - ``[[fault]]`` equalise_open_restore (fails ``spec:precharge_restore``); ``[[fault]]`` equalise_open (fails ``spec:misread_ss``), listed in ``signoff/pending``.
   * - 5
     - One precharge stage per two-column slice leaves the unselected column at a written level, and a half-selected cell flips.
     - high
     - Every column gets its own precharge stage on the array side of the mux, driven by ``pre_b`` whatever the mux selects. The stage (``sa_precharge``) is drawn one column wide, and the slice (``sa_column``) places one on each column. The misread bench reads each column right after a write of the other, with both stages precharging.
     - ``sense_amp:spec:misread_ss`` and ``sense_amp:spec:misread_ff`` on the RC-extracted slice; ``sense_amp:spec:pattern`` (0 errors at all three corners on the RC-extracted slice, with the half-selected cells of each write on full 100 fF lines).
   * - 6
     - A bisection that moves one bound per step returns a range end when the decision never flips, so shorted outputs give sigma 0 and pass.
     - medium
     - The offset bench decides both ends of its range first and prints nothing unless the lower end reads low and the upper end reads high. It decides on ``dout`` - ``doutb`` (more than 0.8 VDD apart at the end of the 1 ns SAE window) and takes 12 steps over ±200 mV. A read that is undecided moves the two edges apart and shows as a dead band, never as an offset.
     - ``tests/offset.test`` cases offset-known, offset-narrow, offset-half-swing and offset-latch-short; ``sense_amp:spec:offset_sigma``.
   * - 7
     - One Pelgrom coefficient per device type misses short devices by up to 2.4 times.
     - medium
     - ``elmsense char`` draws 2000 pairs at each point of the W and L grid that the search may choose and fits A_VT(W, L), within 4.7% of every NMOS point and 3.9% of every PMOS point. The fit matches the kit's own mismatch formula at 1/0.15 (11.23 against 11.18 mV·um).
     - ``sizing/tests/kit.test`` and ``sizing/tests/char.test``.
   * - 8
     - The 1.2 V failure probability from 40 samples is uncertain by about 100 times.
     - medium
     - Part of the failure probability study, not built yet. P is to be printed with its 95% upper bound.
     - ``release1:study:failure_probability`` in ``signoff/pending``.
   * - 9
     - The CI budget for faults was too low.
     - medium
     - The budget plans 15 minutes for faults and 48 minutes in all. The block has seven fault entries, each a rebuilt and extracted copy. On 2 cores the clean-clone CI of commit af860ab took 26 min 30 s in all, with 295 s in the faults group and 1124 s in the spec group, where the misread rows and their stretch row run 240 samples of the sixteen-read slice bench.
     - The CI run's own time, read from its log.
   * - R1
     - If no column is selected during precharge, the muxed pair is cut off from both precharge stages and keeps the last write data. When a column is then selected, charge sharing leaves about 85 mV of old data against the developed 100 mV.
     - high
     - The mux (``sa_colmux``) is drawn, and its description carries the rule: exactly one column stays selected through every precharge, and ``sel`` changes only at the start of a precharge. The misread bench keeps the rule and reads the other column right after a write in both polarities (pairs 4 to 7 of its schedule), so the muxed pair is restored only through the newly selected column. At ss_hot those reads keep a margin of at least 90.7 mV at the amplifier against the 100 mV developed.
     - ``benches/misread.sp`` pairs 4 to 7; ``sense_amp:spec:misread_ss`` and ``sense_amp:spec:misread_ff``.
   * - R2
     - The slice exposes only the muxed pair, so a bench may put the 100 fF bitline load on ``mbl`` and ``mblb``. The mux resistance is then hidden from the amplifier's kick, and the unselected column keeps only four cells' capacitance, so the misread and pattern rows can pass on a slice that fails with real bitlines.
     - high
     - The slice (``sa_column``) exposes all four column lines and the muxed pair. The misread bench measures each column line's own capacitance on the extracted slice with everything off, sets its bench capacitor to the rest of 100 fF, measures the total again, and develops the 100 mV on the array side with a current source; it places no capacitor on ``mbl`` or ``mblb``.
     - ``sense_amp:spec:cond_misread_bitline`` (each line 100 fF with the slice's own) and ``sense_amp:spec:cond_misread_dvin`` (100 mV on the array side); ``tests/benches.test`` case misread-drawn-load (20 fF added on one line shows in its drawn capacitance).
   * - R3
     - When no sizing point meets every row, a tool that writes no sizes file leaves the schematic and the layout with nothing to read, so the rows that are met can't be signed off either. The extracted block already misses energy (108.3 fJ on RC extraction), so this case is likely.
     - high
     - The design always builds from the committed sizes file. An unmet search keeps it, writes its best point with the missed rows and their figures to ``build/sizing/best.sizes.tcl`` and exits 1, which ``make`` accepts only while ``release1:tool:sizing`` is in ``signoff/pending``.
     - ``sizing/tests/size.test`` cases size-energy-under and size-energy-over.
   * - 10
     - C-only extraction signed off delay_tt at 290.3 ps and 294.9 ps, and RC extraction of the same layout gives 305.1 ps and 310.8 ps against 300 ps.
     - high
     - Every cell is extracted with wire resistance (``parasitics = "rc"`` in the locked limits). delay_tt was open at 310.8 ps on the first layout, at 346.3 ps on the stacked rows and is open at the slice pitch, at 368.4 ps on a read after a read and 410.1 ps on the first read after idle, whose ``q`` and ``qb`` wiring the amplifier layout document gives. Before the reset of ``x1`` and ``x2``, shorting the wire resistors of the layout at the pitch lowered the read after a read from 389.4 ps to 361.4 ps.
     - ``sense_amp:spec:delay_tt`` on the RC netlists of ``signoff run``.
   * - 11
     - The tracks of the first layout are not mirrored. ``x1`` carries 38% more capacitance than ``x2`` (about +23 mV of offset) and the ``q`` and ``qb`` couplings cancel it by chance (about -22 mV).
     - high
     - The layout at the slice pitch is drawn as a left half and its mirror image, with the input and latch NMOS pairs common-centroid across the two halves and crossing jumpers on two levels (the amplifier layout document, sections 1 and 2). Every pair passes the symmetry check within 0.9% and 0.071 fF, and the nominal offset is -1.71 mV.
     - ``make symmetry`` (``layout/check_symmetry.tcl`` with the nominal offset beside it); ``tests/symmetry.test``.
   * - 12
     - The first layout is 9.5 um wide, about twice the 4.4 um pitch of two logic-rule 6T columns.
     - high
     - The bit cell is drawn 1.47 um wide, so the pitch is 2.94 um. The stacked rows were 4.78 um wide. The amplifier is now drawn with its devices turned across the slice and its ring sides shared with the neighbouring slices, 2.94 um wide at the slice boundary (3.47 um with the shared ring side), and the latch NMOS fingers are 0.55 um to fit.
     - The row width_sa_latch and the goal ``slice_pitch_excess_um`` of ``signoff run``; the fault wide_slice; ``tests/points.test``.
   * - 13
     - The schematic gives 206 ps and 65 fJ where the RC-extracted layout gives 311 ps and 108 fJ, so hand figures from the devices alone cannot land within a factor of 1.5.
     - medium
     - The tool's hand figures carry the wiring capacitance of every net from the last extraction, scaled with the stack of gate lengths, and the wire resistance as the 7.7% of the delay that it cost the drawn block. At the drawn sizes the hand delay is 424 ps against 389 ps on RC at tt and 746 ps against 774 ps at ss_hot. The hand offset (7.9 mV) is 2.1 times short of the RC offset (16.6 mV), a miss that ``elmsense compare`` prints.
     - ``sizing/tests/size.test`` cases size-delay-schematic, size-delay-extracted and their ss_hot forms; ``elmsense compare`` in ``make test``; ``release1:tool:hand_vs_extracted`` in ``signoff/pending``.
   * - 14
     - At 1.2 V the RC-extracted layout finds no ``doutb`` edge inside the 1 ns SAE window at tt, a read at 6 mV resolves only after about 20 ns, and the offset bench voided all 80 low-supply samples.
     - medium
     - The offset bench now decides every read at the end of the read cycle's own 1 ns SAE window and bisects the two decision edges apart once a read is undecided, so a slow amplifier gives a wide dead band and a figure instead of a void. At ff_cold and 1.2 V every sample now gives a figure, with a dead band of 71 mV to 101 mV. At ss_hot and 1.2 V neither end of the ±200 mV range decides within the window (a 200 mV read takes 1.21 ns), so that row still has no figure. Holding the 1.2 V read inside the window was left to the layout, which is slower there. The stacked rows found no output edge at tt and ss_hot, and the layout at the pitch finds none at any corner, so the offset bench at 1.2 V gives a figure in only 2 of its 80 samples at ss_hot and ff_cold.
     - ``tests/offset.test`` cases at 1.2 V and with a wide dead band, of which offset-low-vdd is a listed miss in ``tests/misses``; the stretch row offset_low_vdd at ss_hot and ff_cold.
   * - 15
     - The CI seeds give an offset sigma of 9.85 mV, a new seed gives 13.6 mV on 40 samples, and 200 samples give 11.33 mV, so a fresh 40-sample draw misses 12 mV about one time in four.
     - high
     - A review draw (new seed, and 200 samples) is run at every review and recorded with its command. The offset margin stays open until 500 samples show it.
     - The review draws in section 3 of the topology choice; ``release1:mc:offset_margin`` and ``release1:mc:samples_500`` in ``signoff/pending``.
   * - 16
     - ``set w_input 2.0x`` netlists as ``W=2.0x`` and simulates as 2.0, a deleted sizes file keeps the stale build, a missing kit fails with no message, and an empty HOME fails for a user who is not root.
     - medium
     - The build checks the sizes file against the schematic before netlisting, every drawn device in the layout and every W and L of the netlist. A missing, non-numeric or sub-minimum size, a missing sizes file or kit each stop the build with a message naming the file and the rule, and leave no stale netlist or layout. Every recipe of the Makefile runs with a private HOME under ``build/``, so an empty or unwritable HOME does not matter.
     - ``tests/build.test``.
   * - 17
     - 200 fF bitlines halve the kickback and ``make test`` passes under a row that says 100 fF.
     - medium
     - The bench conditions are typed once, in ``spec/sense_amp.spec``, which every deck includes. Each bench reads its loads back from its own capacitor instances and prints them, and project rows hold them to the specification's values, so the specification table shows what every run had.
     - The rows cond_sense_bitline, cond_sense_load and cond_kickback_bitline of ``signoff run``; ``tests/benches.test`` cases sense-conditions, kickback-late and sense-energy-hand; the bench mutants of section 2.
   * - 18
     - With the output inverters below the input and tail rows at the pitch-matched width, ``q`` and ``qb`` each gain about 7 um of track, about 14 ps, for about 325 ps.
     - high
     - The output strips sit between the latch NMOS and the latch PMOS strips. The block was timed on RC before it landed. At the pitch the strips stack 26.8 um high, so ``q`` and ``qb`` carry 5.87 fF of wiring each, 1.88 fF of it between them, and delay_tt stays open at 389.4 ps after seven routings (the amplifier layout document, section 5).
     - ``sense_amp:spec:delay_tt`` on RC in ``signoff/pending``.
   * - 19
     - Bisecting each edge from the range ends costs 26 transients a sample against 14, and would put CI near 60 minutes on 2 cores.
     - medium
     - One shared bisection runs while every read decides and splits into two edges only at the first undecided read. Each transient ends at the decision time, 1 ns after SAE, where it ran to 9.5 ns before. A decided amplifier costs 14 transients, as before. The extracted amplifier has a dead band of 6 mV to 12 mV at tt, splits within its first few reads and costs 21 to 25 transients, but each sample takes 3.4 s to 4.4 s against 5.4 s with the old deck.
     - ``tests/offset.test`` case offset-transients (a decided amplifier costs at most 14 transients); the CI time of the closing note.
   * - 20
     - An offset bench that decides 8 ns after SAE, and a failure probability taken from the mean of the two edges, print P = 5.7e-7 for an amplifier that misreads every read of one polarity at 1.2 V.
     - high
     - The offset bench decides within the SAE window and prints the dead band beside the offset. The study that fits each edge on its own comes with the failure probability study.
     - ``tests/offset.test``; ``release1:study:failure_probability`` in ``signoff/pending``.
   * - 21
     - A symmetry check that compares both members of a pair against the same third net fails a correctly mirrored layout by about 0.18 fF, and an ABBA row cannot be mirrored onto itself.
     - high
     - The check compares one member's coupling to a net with the other member's coupling to that net's mirror partner, and the pairs are placed AB over BA across the two halves of the slice.
     - ``tests/symmetry.test``, whose mirrored case passes and whose planted cases fail; ``make symmetry`` on the layout at the pitch.
   * - 22
     - signoff renumbers devices, so a redrawn layout is a new draw of the seeded mismatch, and a met offset row can fail CI about one time in four.
     - high
     - Every layout or size change is shown by 200 samples on a new seed and lands only with sigma at most 10.0 mV, at which a fresh 40-sample draw of the CI seeds reads above 12 mV about one time in twenty-five. The stacked rows gave 16.04 mV on seed 20261226 and the layout at the pitch 15.37 mV on seed 20261227. The redraw with ``x1`` and ``x2`` reset landed without the bound, since offset_sigma was not met, and gives 17.60 mV on seed 20261233 (20.34 mV on the CI seeds), a miss that ``sense_amp:spec:offset_sigma`` carries in ``signoff/pending``.
     - The 200-sample draws in section 3 of the topology choice and in section 5 of the amplifier layout document.
   * - S1
     - Held data read after an opposite write to its column misreads at ff_cold, since ``x1`` and ``x2`` are not reset.
     - high
     - Fixed. MX1 and MX2 reset ``x1`` and ``x2`` while SAE is low. No read misreads in the 40 CI samples at ss_hot and ff_cold, nor in 200 samples at ff_cold on seed 20261234.
     - ``sense_amp:spec:misread_ff``; cases misread-deck-held-data and misread-deck-back-to-back.
   * - S2
     - The first read after idle takes 832.1 ps at ss_hot, since ``x1``, ``x2`` and the tail start near the supply.
     - medium
     - Fixed with the latch NMOS 0.3 um long, the output PMOS 2.0 um wide and tail fingers of 0.555 um: 752.0 ps at ss_hot, and 772.5 ps on the nominal slice.
     - ``sense_amp:spec:delay_ss``; case sense-idle.

2. Bench mutants
================

Twelve one-line mutants of the benches were run at the review of the first sign-off. Five were caught by a bench test, two only because delay_tt sits near its limit, and five by nothing. The seven that were not caught by a test now each have one, and each is kept as a patch under ``tests/mutants/``. ``tclsh tests/mutants/run.tcl`` applies each patch to a copy of the project and runs the tests that its header names. The table below gives the result of that run on this commit.

.. list-table::
   :header-rows: 1

   * - Mutant
     - Change
     - Caught by
   * - sense_threshold
     - delay threshold 50% moved to 90% of VDD
     - sense-conditions (``cross_vdd``)
   * - sae_edge
     - SAE edge 50 ps moved to 200 ps, 10% to 90%
     - sense-conditions (``sae_edge_ps``), misread-conditions, misread-crossed-mux, tail-long-log, tail-quarter-log
   * - dout_load
     - ``dout`` load 5 fF moved to 0.5 fF
     - sense-conditions, sense-energy-hand
   * - kickback_window
     - kickback window cut to the first 100 ps of SAE
     - kickback-late
   * - offset_threshold
     - decision threshold 0.8 VDD moved to 0.08 VDD
     - offset-half-swing, offset-dead-band, offset-edges
   * - bitline_load
     - ``bl`` capacitance 100 fF moved to 200 fF
     - kickback-late, sense-conditions
   * - standby_sae
     - SAE held high in standby
     - standby-levels
