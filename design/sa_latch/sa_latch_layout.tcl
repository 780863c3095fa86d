# ----------------------------------------------------------------------
# sa_latch_layout.tcl    Layout of the latch sense amplifier
# ----------------------------------------------------------------------

set root $env(ROOT)
set cell $env(CELL)
set gds  $root/build/gds/$cell.gds
file delete -force $gds

if {[catch {

source $root/layout/sa_layout.tcl
sa::sizes $root/design/$cell/$cell.sizes.tcl

set w_input_unit [expr {$w_input / 2.0}]
set w_latch_unit [expr {$w_latch_n / 2.0}]

sa::begin $cell

# ----------------------------------------------------------------------
# Tail fingers
# ----------------------------------------------------------------------

# Neighbours alternate so that each pair shares its tail or vss stripe
sa::row tail down
sa::device xmt0 nfet $w_tail $l_tail {tail sae vss}
sa::device xmt1 nfet $w_tail $l_tail {vss  sae tail}
sa::device xmt2 nfet $w_tail $l_tail {tail sae vss}
sa::device xmt3 nfet $w_tail $l_tail {vss  sae tail}

# ----------------------------------------------------------------------
# Input pair, A B B A between dummies
# ----------------------------------------------------------------------

sa::row input down
sa::device xmdi0 nfet $w_input_unit $l_input {vss  vss vss}
sa::device xmi1a nfet $w_input_unit $l_input {x1   g1  tail}
sa::device xmi2a nfet $w_input_unit $l_input {tail g2  x2}
sa::device xmi2b nfet $w_input_unit $l_input {x2   g2  tail}
sa::device xmi1b nfet $w_input_unit $l_input {tail g1  x1}
sa::device xmdi1 nfet $w_input_unit $l_input {vss  vss vss}

# ----------------------------------------------------------------------
# Latch NMOS pair, A B B A between dummies
# ----------------------------------------------------------------------

sa::row latch up
sa::device xmdl0 nfet $w_latch_unit $l_latch_n {vss vss vss}
sa::device xml1a nfet $w_latch_unit $l_latch_n {q   qb  x1}
sa::device xml2a nfet $w_latch_unit $l_latch_n {x2  q   qb}
sa::device xml2b nfet $w_latch_unit $l_latch_n {qb  q   x2}
sa::device xml1b nfet $w_latch_unit $l_latch_n {x1  qb  q}
sa::device xmdl1 nfet $w_latch_unit $l_latch_n {vss vss vss}

# ----------------------------------------------------------------------
# Output NMOS, under their PMOS
# ----------------------------------------------------------------------

sa::row output down
sa::device xmon1 nfet $w_out_n $l_out {dout q  vss}
sa::device xmon2 nfet $w_out_n $l_out {vss  qb doutb}

# ----------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------

sa::row pmos down
sa::device xmop1 pfet $w_out_p     $l_out       {dout  q   vdd}
sa::device xmpa1 pfet $w_pass      $l_pass      {bl    sae g1}
sa::device xmr0  pfet $w_precharge $l_precharge {vdd   sae q}
sa::device xmp1  pfet $w_latch_p   $l_latch_p   {q     qb  vdd}
sa::device xmp2  pfet $w_latch_p   $l_latch_p   {vdd   q   qb}
sa::device xmr1  pfet $w_precharge $l_precharge {qb    sae vdd}
sa::device xmpa2 pfet $w_pass      $l_pass      {g2    sae blb}
sa::device xmop2 pfet $w_out_p     $l_out       {vdd   qb  doutb}

sa::align xmon1 xmop1
sa::align xmon2 xmop2

# ----------------------------------------------------------------------
# Floorplan and routing
# ----------------------------------------------------------------------

sa::stack {
    {bar     ptap}
    {channel sae}
    {row     tail}
    {channel tail g2 g1}
    {row     input}
    {channel x1 x2}
    {row     latch}
    {channel q qb}
    {row     output}
    {bar     ptap}
    {bar     ntap}
    {channel qb sae q}
    {row     pmos}
    {bar     ntap}
}
sa::connect
sa::route {
    dout  xmop1
    g1    xmpa1
    q     xmr0
    sae   0
    qb    xmr1
    g2    xmpa2
    doutb xmop2
}
sa::ports {bl blb sae dout doutb vdd vss}
sa::finish $gds

} message]} {
    puts stderr "sa_latch_layout: $message"
    puts stderr $errorInfo
    exit 1
}

quit -noprompt
