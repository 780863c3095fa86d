# ----------------------------------------------------------------------
# sa_latch_layout.tcl    Layout of the latch sense amplifier
# ----------------------------------------------------------------------

set root $env(ROOT)
set cell $env(CELL)
set sizes $root/design/$cell/$cell.sizes.tcl
if {[info exists env(SIZES)]} {
    set sizes $env(SIZES)
}
set gds $root/build/gds/$cell.gds
if {[info exists env(GDS)]} {
    set gds $env(GDS)
}
file delete -force $gds

if {[catch {

source $root/layout/strips.tcl
st::sizes $sizes

set w_input_unit [expr {$w_input / 2.0}]
set w_latch_unit [expr {$w_latch_n / 2.0}]
set tail  [list sae $l_tail]
set in1   [list g1 $l_input]
set in2   [list g2 $l_input]
set in_d  [list vss $l_input]
set ln_q  [list q $l_latch_n]
set ln_qb [list qb $l_latch_n]
set ln_d  [list vss $l_latch_n]
set lp_q  [list q $l_latch_p]
set lp_qb [list qb $l_latch_p]
set lp_d  [list vdd $l_latch_p]

# ----------------------------------------------------------------------
# NMOS rows, from the tail up
# ----------------------------------------------------------------------

st::bar bottom ptap

# Four tail fingers on one poly bar, below the row, so that the SAE stub
# keeps away from the crossing input gate stubs
st::row tail nfet $w_tail down [list \
    [list vss $tail tail $tail vss $tail tail $tail vss]] 1

# Input pair, A B over B A between dummies
st::row input_b nfet $w_input_unit down [list \
    [list vss $in_d x2 $in2 tail $in1 x1 $in_d vss]]
st::row input_a nfet $w_input_unit up [list \
    [list vss $in_d x1 $in1 tail $in2 x2 $in_d vss]]

# Latch NMOS pair, A B over B A, a dummy at each outer end
st::row latch_b nfet $w_latch_unit up [list \
    [list vss $ln_d qb $ln_q x2] \
    [list x1 $ln_qb q $ln_d vss]]
st::row latch_a nfet $w_latch_unit down [list \
    [list vss $ln_d q $ln_qb x1] \
    [list x2 $ln_q qb $ln_d vss]]

# Output NMOS beside the latch rows
st::row output_n nfet $w_out_n down [list \
    [list dout [list q $l_out] vss [list qb $l_out] doutb]]

st::bar middle_p ptap

# ----------------------------------------------------------------------
# PMOS rows in one n-well
# ----------------------------------------------------------------------

st::bar middle_n ntap

st::row output_p pfet $w_out_p up [list \
    [list dout [list q $l_out] vdd [list qb $l_out] doutb]]

# Latch PMOS pair between dummies
st::row latch_p pfet $w_latch_p down [list \
    [list vdd $lp_d q $lp_qb vdd $lp_q qb $lp_d vdd]]

# Precharge of q and qb on one poly bar
st::row precharge pfet $w_precharge up [list \
    [list q [list sae $l_precharge] vdd [list sae $l_precharge] qb]] 1

st::row pass pfet $w_pass down [list \
    [list bl [list sae $l_pass] g1] \
    [list g2 [list sae $l_pass] blb]]

st::bar top ntap

st::stack {bottom tail input_b input_a latch_b latch_a output_n middle_p
    middle_n output_p latch_p precharge pass top}

# ----------------------------------------------------------------------
# Trunks, mirrored about the axis
# ----------------------------------------------------------------------

st::trunk tail   0.0
st::trunk x1    -0.45
st::trunk x2     0.45
st::trunk q     -0.90
st::trunk qb     0.90
st::trunk g1    -1.42
st::trunk g2     1.42
st::trunk dout  -0.45
st::trunk doutb  0.45
st::trunk bl    -0.71 -edge
st::trunk blb    0.71 -edge

# SAE runs over the ring sides, with a vss shield between it and the
# input gates, because its full swing kicks g1 and g2
st::trunk sae   -2.135 2.135 -wide
st::shield vss  -1.79 1.79

st::build $cell
st::ports {bl blb sae dout doutb vdd vss}
st::finish $cell $gds

} message]} {
    puts stderr "sa_latch_layout: $message"
    puts stderr $errorInfo
    exit 1
}

quit -noprompt
