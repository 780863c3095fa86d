# elmsense

elmsense sizes SRAM sense amplifiers on SKY130 from a written specification. Its sizing tool (`sizing/elmsense`) computes hand figures from equations kept in code, with kit constants from its own characterisation benches and the wiring of the drawn block, and searches two topologies for the sizes. It is proved on a real block: `sa_latch`, a latch-type voltage sense amplifier with isolated inputs, drawn in xschem and laid out by a Magic Tcl script at the pitch of two bit cells, both of which read one sizes file (`design/sa_latch/sa_latch.sizes.tcl`). The project's own 6T bit cell, `sram_6t`, is drawn the same way and sets the pitch of the amplifier, and so are the column precharge and equalise stage, `sa_precharge`, and the 2:1 column mux, `sa_colmux`. The two-column read-path slice `sa_column` places four rows of bit cells per column, a precharge stage per column, the mux and the amplifier at one pitch, and its misread and pattern benches (`benches/misread.sp`, `benches/pattern.sp`) write through the mux and read both columns on its RC-extracted netlist. The bit cell's noise and write margins come from `benches/cell_margins.sp`.

## Commands

The main job runs the sizing tool on the default specification (`spec/sense_amp.spec` with the limits of `signoff/sense_amp.limits.toml`), which prints its sizes, hand figures and trade-off table, then builds the amplifier from source, signs it off and prints the specification table:

    make

The tests build every netlist and layout from source, run the project's own tests (the sizing tool's under `sizing/tests/` included), check the matched pairs of the extracted amplifier, alone and inside the slice (`layout/check_symmetry.tcl`, with the nominal offset beside it), check the guard rings of every built cell against the rings table (`layout/check_guard_ring.py` with `layout/guard_rings.txt`), run `signoff run signoff/sense_amp.toml` whole and fail when it fails, print the specification table, run the sizing tool and `elmsense compare` (hand against extracted figures, whose misses do not fail), then print the open items. The sign-off holds the amplifier to the pitch of two bit cells through the row width_sa_latch and the goal `slice_pitch_excess_um` of its configuration:

    make test

`.ci/run` installs what CI needs (the Debian packages `tcl`, `tcllib`, `make`, `patch`, `python3` and `python3-venv`, and, where neither `$PYTHON_EXE` nor `python3` has the KLayout Python module, `klayout` 0.30.12 from PyPI in a venv under `build/`) and runs `make test`.

The sizing tool runs under plain `tclsh` with tcllib:

    tclsh sizing/elmsense size spec/sense_amp.spec    hand figures, search and the sizes file
    tclsh sizing/elmsense compare                     hand figures of the drawn block against the last sign-off
    tclsh sizing/elmsense char                        kit characterisation benches, which rewrite char/*.tcl
    tclsh sizing/elmsense wiring EXTRACTED SIZES H    wiring snapshot of the drawn block, char/wiring.tcl

`make views` renders the PNG views of the built cells under `doc/`, and `make mutants` runs the bench tests on each bench mutant under `tests/mutants/` and fails if one survives. Neither is part of CI.

## Results and logs

Every figure, limit, corner and verdict of the specification is in `build/signoff/sense_amp/spec/table.md`, which `make` and `make test` print after the sign-off, passing rows too. The same run leaves `build/signoff/sense_amp/report.json` and, for each bench, corner and sample, its deck (`run.sp`), the netlist it simulated (`cells.spice`) and the ngspice log (`run.log`) under `build/signoff/sense_amp/spec/BENCH/`. The DRC, LVS and extraction logs are beside them under `build/signoff/sense_amp/`.

## Inputs

The bench conditions (bitline and output load, input differential, SAE edge and read cycle) are typed once, in `spec/sense_amp.spec`, which every bench deck includes. Each bench reads its loads back from its own capacitor instances and prints them, and the specification table holds them to their values.

Before xschem or Magic runs, the build checks every device size in the sizes file against the schematic and the kit minimums (W 0.42 um and L 0.15 um), and it checks the netlist for unset (`=?`) or non-numeric sizes. Each refusal names the file, the device and the rule broken. A missing sizes file or kit gives a single message and removes the cell's stale netlist and GDS. Every recipe of the Makefile, the sign-off included, runs with a private HOME under `build/`, so an empty or read-only HOME does not matter.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and every specification row on the extracted netlist |
| xschem | schematic and batch netlisting |
| Magic | layout from Tcl, painted from the sizes file |
| ngspice | every bench, run through `signoff sim` and `signoff run` |
| tclsh, tcllib, tcltest | scripts and tests |
| KLayout Python module (`klayout.db`, under `$PYTHON_EXE`) | the guard ring check and the PNG renderer |

`signoff` is a tool this project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` means the block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints; each row there is an item that is not met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/sa_latch/ | schematic, symbol, sizes file, layout script; candidates/ holds the topology candidates, their table script and the energy split study |
| design/sram_6t/ | schematic, symbol, sizes file and layout script of the bit cell |
| design/sa_precharge/ | schematic, symbol, sizes file and layout script of the column precharge stage |
| design/sa_colmux/ | schematic, symbol, sizes file and layout script of the 2:1 column mux |
| design/sa_column/ | the two-column slice: the script that writes its schematic and symbol, its sizes file (which sources its cells') and its layout script, which places the cells' GDS |
| layout/ | turned device strips, tracks and jumpers at the slice pitch (`turned.tcl`), the symmetry and guard ring checks with the rings table, the PNG renderer |
| sizing/ | the sizing tool: `elmsense`, its library under `lib/` and its tests under `tests/` |
| char/ | characterisation decks of the kit and the files generated from them, and the wiring snapshot |
| checks/ | build-time checks of sizes and netlists |
| spec/ | bench conditions |
| benches/ | ngspice testbenches run by signoff; the misread and pattern decks are written by `misread_deck.tcl` and `pattern_deck.tcl` from their schedules (with `waves.tcl`), and `butterfly.tcl` takes the cell's noise margins from its butterflies |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | topology choice and extracted figures, amplifier layout, bit cell, sizing tool, design review table, read path, guard rings |
| tests/ | bench, offset, build, symmetry, layout procedure and size point tests, cases (the stand-in slices written by `cases/column_cases.tcl` among them), fixtures, fault patches, bench mutants |
