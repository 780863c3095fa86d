* ----------------------------------------------------------------------
* cell_margins.sp    Noise and write margins of the 6T bit cell
* ----------------------------------------------------------------------

.param vdd=1.8

* The storage nodes are forced through a switchable resistor each, so
* one inverter's transfer curve is read while the other is overdriven
vsup vdd 0 {vdd}
vwl  wl  0 0
vbl  bl  0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 sram_6t

vq  force_q  0 0
vqb force_qb 0 0
rq  force_q  xcell.q  1e12
rqb force_qb xcell.qb 1e12

.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
op
let vs = v(vdd)
set vs = $&vs
let step = vs / 360
set step = $&step

* Butterflies: word line low (hold), then high with both lines at VDD
* (read).  Each writes the curve qb(q) and then the curve q(qb).
alter rq = 1e-3
dc vq 0 $vs $step
wrdata butterfly_hold_a.txt v(xcell.q) v(xcell.qb)
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $vs $step
wrdata butterfly_hold_b.txt v(xcell.q) v(xcell.qb)
alter rqb = 1e12

alter vwl = $vs
alter rq = 1e-3
dc vq 0 $vs $step
wrdata butterfly_read_a.txt v(xcell.q) v(xcell.qb)
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $vs $step
wrdata butterfly_read_b.txt v(xcell.q) v(xcell.qb)
alter rqb = 1e12

* Write margin: the cell holds q high and bl is swept down with the
* word line high; the margin is bl where q falls through half the supply
dc vbl $vs 0 -$step
let half = $vs / 2
meas dc bl_flip find v(bl) when v(xcell.q)=$&half fall=1
let write_margin = bl_flip * 1000
echo write_margin_mv = $&write_margin

* State the sweep started from: q high before bl moved
let q_start = v(xcell.q)[0] / $vs
echo q_start_vdd = $&q_start
.endc
.end
