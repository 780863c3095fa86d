# ----------------------------------------------------------------------
# sa_latch_layout.tcl    Layout of the latch sense amplifier
# ----------------------------------------------------------------------

set root $env(ROOT)
set cell $env(CELL)
set gds  $root/build/gds/$cell.gds
file delete -force $gds

if {[catch {

source $root/layout/sa_layout.tcl
source $root/design/$cell/$cell.sizes.tcl

set w_input_unit [expr {$w_input / 2.0}]
set w_latch_unit [expr {$w_latch_n / 2.0}]

sa::begin $cell

# ----------------------------------------------------------------------
# Tail row
# ----------------------------------------------------------------------

sa::row tail down vss
sa::device xmon1 nfet $w_out_n $l_out   {dout  q   vss}
sa::device xmt0  nfet $w_tail  $l_tail  {tail  sae vss}
sa::device xmt1  nfet $w_tail  $l_tail  {tail  sae vss}
sa::device xmt2  nfet $w_tail  $l_tail  {tail  sae vss}
sa::device xmt3  nfet $w_tail  $l_tail  {tail  sae vss}
sa::device xmon2 nfet $w_out_n $l_out   {doutb qb  vss}

# ----------------------------------------------------------------------
# Input pair, A B B A between dummies
# ----------------------------------------------------------------------

sa::row input up
sa::device xmdi0 nfet $w_input_unit $l_input {vss vss vss}
sa::device xmi1a nfet $w_input_unit $l_input {x1  g1  tail}
sa::device xmi2a nfet $w_input_unit $l_input {x2  g2  tail}
sa::device xmi2b nfet $w_input_unit $l_input {x2  g2  tail}
sa::device xmi1b nfet $w_input_unit $l_input {x1  g1  tail}
sa::device xmdi1 nfet $w_input_unit $l_input {vss vss vss}

# ----------------------------------------------------------------------
# Latch NMOS pair, A B B A between dummies
# ----------------------------------------------------------------------

sa::row latch down
sa::device xmdl0 nfet $w_latch_unit $l_latch_n {vss vss vss}
sa::device xml1a nfet $w_latch_unit $l_latch_n {q   qb  x1}
sa::device xml2a nfet $w_latch_unit $l_latch_n {qb  q   x2}
sa::device xml2b nfet $w_latch_unit $l_latch_n {qb  q   x2}
sa::device xml1b nfet $w_latch_unit $l_latch_n {q   qb  x1}
sa::device xmdl1 nfet $w_latch_unit $l_latch_n {vss vss vss}

# ----------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------

sa::row pmos down vdd
sa::device xmpa1 pfet $w_pass      $l_pass      {g1    sae bl}
sa::device xmr2  pfet $w_precharge $l_precharge {x1    sae vdd}
sa::device xmr0  pfet $w_precharge $l_precharge {q     sae vdd}
sa::device xmp1  pfet $w_latch_p   $l_latch_p   {q     qb  vdd}
sa::device xmop1 pfet $w_out_p     $l_out       {dout  q   vdd}
sa::device xmop2 pfet $w_out_p     $l_out       {doutb qb  vdd}
sa::device xmp2  pfet $w_latch_p   $l_latch_p   {qb    q   vdd}
sa::device xmr1  pfet $w_precharge $l_precharge {qb    sae vdd}
sa::device xmr3  pfet $w_precharge $l_precharge {x2    sae vdd}
sa::device xmpa2 pfet $w_pass      $l_pass      {g2    sae blb}

# ----------------------------------------------------------------------
# Floorplan and routing
# ----------------------------------------------------------------------

sa::stack {
    {bar     ptap}
    {channel {q qb} sae}
    {row     tail}
    {channel {dout doutb} tail x1 x2}
    {row     input}
    {channel g1 g2 q qb}
    {row     latch}
    {channel x1 x2 q qb}
    {bar     ptap}
    {bar     ntap}
    {channel q qb sae}
    {row     pmos}
    {channel {g1 x1 q dout doutb qb x2 g2} {bl blb}}
    {bar     ntap}
}
sa::connect
sa::route {
    g1    xmpa1
    x1    xmr2
    q     xmr0
    sae   {}
    dout  xmop1
    doutb xmop2
    qb    xmr1
    x2    xmr3
    g2    xmpa2
}
sa::ports {bl blb sae dout doutb vdd vss}
sa::finish $gds

} message]} {
    puts stderr "sa_latch_layout: $message"
    puts stderr $errorInfo
    exit 1
}

quit -noprompt
