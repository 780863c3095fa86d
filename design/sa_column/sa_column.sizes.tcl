# ----------------------------------------------------------------------
# sa_column.sizes.tcl    Device sizes of the two-column slice
# ----------------------------------------------------------------------
# The slice has no devices of its own.  Its schematic reads the sizes of
# the cells it holds, each from that cell's own sizes file, so that the
# slice is always built at the sizes its cells are signed off at.

set here [file dirname [file normalize [info script]]]
foreach cell {sa_latch sram_6t sa_precharge sa_colmux} {
    source [file join [file dirname $here] $cell $cell.sizes.tcl]
}
unset here cell
