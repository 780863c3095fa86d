# ----------------------------------------------------------------------
# sa_precharge.sizes.tcl    Device sizes of the column precharge stage
# ----------------------------------------------------------------------
# Read by the schematic and the layout script.  Widths and lengths in
# um.  The two precharge devices bring a full-swing pair of 100 fF lines
# back to the supply, and the equaliser shorts the pair, within the
# 1.5 ns precharge at ss_hot.

set w_restore     2.0
set w_equalise    0.84
set l_restore     0.15
