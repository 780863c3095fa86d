# ----------------------------------------------------------------------
# sa_latch_sizes_iso5.tcl    Size point iso5 of the layout test
# ----------------------------------------------------------------------
# Same format as design/sa_latch/sa_latch.sizes.tcl.  Candidate iso5 of
# the topology table: wider input and latch pairs and a longer latch than
# iso6, other sizes as iso6.  Its 1 um input fingers do not fit the
# slice pitch, so the layout refuses it.

set topology      isolated

set w_input       4.0
set l_input       0.5
set w_latch_n     2.0
set l_latch_n     0.5
set w_latch_p     0.7
set l_latch_p     0.5
set w_precharge   0.42
set l_precharge   0.15
set w_precharge_x 0.42
set l_precharge_x 0.15
set w_pass        2.0
set l_pass        0.15
set w_out_n       0.42
set w_out_p       0.84
set l_out         0.15

# Each of the four equal tail fingers
set w_tail        0.6
set l_tail        0.15
