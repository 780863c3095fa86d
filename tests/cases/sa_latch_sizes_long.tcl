# ----------------------------------------------------------------------
# sa_latch_sizes_long.tcl    Size point long of the layout test
# ----------------------------------------------------------------------
# Same format as design/sa_latch/sa_latch.sizes.tcl.  Wider and longer
# than iso6 on every device that the pitch lets grow: each finger at or
# near the widest the turned strips hold.

set topology      isolated

set w_input       2.2
set l_input       0.6
set w_latch_n     1.1
set l_latch_n     0.45
set w_latch_p     0.5
set l_latch_p     0.4
set w_precharge   0.5
set l_precharge   0.15
set w_precharge_x 0.5
set l_precharge_x 0.15
set w_pass        1.0
set l_pass        0.15
set w_out_n       0.5
set w_out_p       2.0
set l_out         0.15

set w_tail        0.5
set l_tail        0.15
