# ----------------------------------------------------------------------
# compare_hand_words.tcl    A hand offset in words
# ----------------------------------------------------------------------

set hand(delay_tt)     200
set hand(delay_ss)     600
set hand(offset_sigma) eight
