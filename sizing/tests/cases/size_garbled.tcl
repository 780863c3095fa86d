# ----------------------------------------------------------------------
# size_garbled.tcl    Sizes file with w_input garbled
# ----------------------------------------------------------------------
# Read by the schematic (xschem tcleval) and the layout script.  Widths
# and lengths in um, each for one device of a pair.  Candidate iso6 of
# the topology table: input-isolated latch, q and qb precharged, x1 and
# x2 left to the latch NMOS.  The latch NMOS is 1.1 um wide where the
# table has 1.2 um, because its two fingers of 0.55 um are the widest
# that the slice pitch holds.

set topology      isolated

set w_input       2.0x
set l_input       0.5
set w_latch_n     1.1
set l_latch_n     0.35
set w_latch_p     0.42
set l_latch_p     0.3
set w_precharge   0.42
set l_precharge   0.15
set w_pass        1.0
set l_pass        0.15
set w_out_n       0.42
set w_out_p       0.84
set l_out         0.15

# Each of the four equal tail fingers, two in each half of the slice
set w_tail        0.42
set l_tail        0.15
