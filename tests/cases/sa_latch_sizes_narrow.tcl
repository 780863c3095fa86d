# ----------------------------------------------------------------------
# sa_latch_sizes_narrow.tcl    Pass finger below the kit minimum width
# ----------------------------------------------------------------------
# The amplifier's sizes with w_pass 0.82 um.  Each pass device is drawn
# as two fingers of 0.41 um, just under the 0.42 um minimum, although
# w_pass is legal.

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
set w_pass        0.82
set l_pass        0.15
set w_out_n       0.42
set w_out_p       1.68
set l_out         0.15

set w_tail        0.42
set l_tail        0.15
