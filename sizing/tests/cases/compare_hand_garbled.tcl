# ----------------------------------------------------------------------
# compare_hand_garbled.tcl    Hand figures cut off on line 6
# ----------------------------------------------------------------------

set hand(delay_tt)     200
set hand(delay_ss
