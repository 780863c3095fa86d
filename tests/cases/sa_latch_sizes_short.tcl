# ----------------------------------------------------------------------
# sa_latch_sizes_short.tcl    Size point short of the layout test
# ----------------------------------------------------------------------
# Same format as design/sa_latch/sa_latch.sizes.tcl.  Smaller than iso6:
# every finger at or near the kit's narrowest and shorter pairs.

set topology      isolated

set w_input       1.7
set l_input       0.35
set w_latch_n     0.84
set l_latch_n     0.25
set w_latch_p     0.42
set l_latch_p     0.2
set w_precharge   0.42
set l_precharge   0.15
set w_precharge_x 0.42
set l_precharge_x 0.15
set w_pass        0.84
set l_pass        0.15
set w_out_n       0.42
set w_out_p       1.68
set l_out         0.15

set w_tail        0.42
set l_tail        0.15
