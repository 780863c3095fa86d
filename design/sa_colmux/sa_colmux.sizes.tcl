# ----------------------------------------------------------------------
# sa_colmux.sizes.tcl    Device sizes of the 2:1 column mux
# ----------------------------------------------------------------------
# Read by the schematic and the layout script.  Widths and lengths in
# um, of each device of the eight in the four transmission gates.

set w_mux_n       1.0
set w_mux_p       1.0
set l_mux         0.15
