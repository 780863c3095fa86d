# ----------------------------------------------------------------------
# compare_hand_no_row.tcl    Hand figures without offset_sigma
# ----------------------------------------------------------------------

set hand(delay_tt)     200
set hand(delay_ss)     600
