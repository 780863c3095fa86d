* ----------------------------------------------------------------------
* cell_read.sp    Read current of the 6T bit cell
* ----------------------------------------------------------------------

.param vdd=1.8

* Word line and both bit lines held at VDD, the cell storing q = 0
vsup vdd 0 {vdd}
vgnd vss 0 0
vwl  wl  0 {vdd}
vbl  bl  0 {vdd}
vblb blb 0 {vdd}

xcell bl blb wl vdd vss sram_6t

* The operating point has two stable states, so the solver is started in
* the q = 0 one.  A nodeset, not an initial condition, also reaches the
* other pieces of q and qb on RC-extracted netlists.
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
op
let read = -1e6 * i(vbl)
echo read_ua = $&read

* State the run held: q as the read disturb level, qb high
let vs = v(vdd)
let q_level = 1000 * v(xcell.q)
let qb_vdd = v(xcell.qb) / vs
echo q_mv = $&q_level
echo qb_vdd = $&qb_vdd
.endc
.end
