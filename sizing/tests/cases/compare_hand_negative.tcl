# ----------------------------------------------------------------------
# compare_hand_negative.tcl    A negative hand delay at ss_hot
# ----------------------------------------------------------------------

set hand(delay_tt)     200
set hand(delay_ss)     -600
set hand(offset_sigma) 8
