# ----------------------------------------------------------------------
# compare_hand.tcl    Hand figures of the compare tests
# ----------------------------------------------------------------------

set hand(delay_tt)     200
set hand(delay_ss)     600
set hand(offset_sigma) 8
set hand(energy_tt)    40
