# ----------------------------------------------------------------------
# sram_6t.sizes.tcl    Device sizes of the 6T bit cell
# ----------------------------------------------------------------------
# Read by the schematic (xschem tcleval) and the layout script.  Widths
# and lengths in um, each for one device of a pair.

set w_pull_down   0.84
set l_pull_down   0.15
set w_pass_gate   0.42
set l_pass_gate   0.15
set w_pull_up     0.42
set l_pull_up     0.15
