# ----------------------------------------------------------------------
# sa_latch.sizes.tcl    Device sizes of the latch sense amplifier
# ----------------------------------------------------------------------
# Read by the schematic (xschem tcleval) and the layout script.  Widths
# and lengths in um, each for one device of a pair.

set topology      isolated

set w_input       4.0
set l_input       0.5
set w_latch_n     2.0
set l_latch_n     0.5
set w_latch_p     0.7
set l_latch_p     0.5
set w_precharge   0.42
set l_precharge   0.15
set w_pass        2.0
set l_pass        0.15
set w_out_n       0.42
set w_out_p       0.84
set l_out         0.15

# Each of the four equal tail fingers, so a quarter tail is still legal
set w_tail        0.6
set l_tail        0.15
