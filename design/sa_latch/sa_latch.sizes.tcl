# ----------------------------------------------------------------------
# sa_latch.sizes.tcl    Device sizes of the latch sense amplifier
# ----------------------------------------------------------------------
# Read by the schematic (xschem tcleval) and the layout script.  Widths
# and lengths in um, each for one device of a pair.  Grown from
# candidate iso6 of the topology table, an input-isolated latch, with
# x1 and x2 reset to the supply while SAE is low as q and qb are, so
# that no read starts from the history of the last read or write.  The
# latch NMOS is 1.1 um wide where the table has 1.2 um, because its two
# fingers of 0.55 um are the widest that the slice pitch holds.  The
# latch NMOS is 0.3 um long, the output PMOS 2.0 um wide and each tail
# finger 0.555 um, where iso6 has 0.35 um, 0.84 um and 0.42 um, for the
# first read after idle at ss_hot.

set topology      isolated

set w_input       2.0
set l_input       0.5
set w_latch_n     1.1
set l_latch_n     0.3
set w_latch_p     0.42
set l_latch_p     0.3
set w_precharge   0.42
set l_precharge   0.15
set w_precharge_x 0.42
set l_precharge_x 0.15
set w_pass        1.0
set l_pass        0.15
set w_out_n       0.42
set w_out_p       2.0
set l_out         0.15

# Each of the four equal tail fingers, two in each half of the slice
set w_tail        0.555
set l_tail        0.15
