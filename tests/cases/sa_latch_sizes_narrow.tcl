# ----------------------------------------------------------------------
# sa_latch_sizes_narrow.tcl    Input unit below the kit minimum width
# ----------------------------------------------------------------------
# iso6 with w_input 0.82 um.  The input pair is drawn as two units of
# 0.41 um, just under the 0.42 um minimum, although w_input is legal.

set topology      isolated

set w_input       0.82
set l_input       0.5
set w_latch_n     1.2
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

# Each of the four equal tail fingers
set w_tail        0.42
set l_tail        0.15
