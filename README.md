# elmsense

elmsense sizes SRAM sense amplifiers on SKY130 from a written specification. It is proved on a real block: `sa_latch`, a latch-type voltage sense amplifier with isolated inputs, drawn in xschem and laid out by a Magic Tcl script, both of which read one sizes file (`design/sa_latch/sa_latch.sizes.tcl`). The precharge and equalise stage, the 2:1 column mux and the project's own 6T cell follow in later releases, as does the Tcl sizing tool under `sizing/`.

## Commands

The main job builds the amplifier from source and signs it off against the default specification (`signoff/sense_amp.limits.toml`):

    make

The tests build every netlist and layout from source, run the project's own bench tests, run `signoff run signoff/sense_amp.toml` whole and fail when it fails, then print the open items:

    make test

`.ci/run` installs what CI needs (the Debian packages `tcl`, `tcllib`, `make` and `patch`) and runs `make test`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and every specification row on the extracted netlist |
| xschem | schematic and batch netlisting |
| Magic | layout from Tcl, with the kit's device generators |
| ngspice | every bench, run through `signoff sim` and `signoff run` |
| tclsh, tcllib, tcltest | scripts and tests |

`signoff` is a tool this project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` means the block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints; each row there is an item that is not met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/sa_latch/ | schematic, symbol, sizes file, layout script; candidates/ holds the topology candidates, their table script and the energy split study |
| layout/ | shared Magic Tcl procedures |
| benches/ | ngspice testbenches run by signoff |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | topology choice and extracted figures, design review table, read path and sizing rules for the parts still to build |
| tests/ | bench tests (`tests/benches.test`), cases, fault patches |
