* ----------------------------------------------------------------------
* kickback.sp    Bitline kickback testbench, floating 100 fF lines
* ----------------------------------------------------------------------

.param vdd=1.8
.param dvin=0.1

* Cycle 1 reads blb low and cycle 2 reads bl low.  Both lines float from
* before SAE.  Each line is compared with its own value at the start of
* the SAE edge, over the whole window in which SAE is high.
.include lines.inc

.tran 2p {3*tcyc}

.control
run
let cyc = v(t_cyc)[0]
let start = v(t_pre)[0]
let stop = start + v(t_sae)[0]

* Cycle 1
let t0 = cyc + start
let t1 = cyc + stop
meas tran bl_at1  find v(bl)  at=$&t0
meas tran blb_at1 find v(blb) at=$&t0
meas tran bl_hi1  max v(bl)  from=$&t0 to=$&t1
meas tran bl_lo1  min v(bl)  from=$&t0 to=$&t1
meas tran blb_hi1 max v(blb) from=$&t0 to=$&t1
meas tran blb_lo1 min v(blb) from=$&t0 to=$&t1

* Cycle 2
let t0 = 2 * cyc + start
let t1 = 2 * cyc + stop
meas tran bl_at2  find v(bl)  at=$&t0
meas tran blb_at2 find v(blb) at=$&t0
meas tran bl_hi2  max v(bl)  from=$&t0 to=$&t1
meas tran bl_lo2  min v(bl)  from=$&t0 to=$&t1
meas tran blb_hi2 max v(blb) from=$&t0 to=$&t1
meas tran blb_lo2 min v(blb) from=$&t0 to=$&t1

let a = bl_hi1 - bl_at1
let b = blb_hi1 - blb_at1
let up1 = 500 * (a + b + abs(a - b))
let a = bl_at1 - bl_lo1
let b = blb_at1 - blb_lo1
let down1 = 500 * (a + b + abs(a - b))
let a = bl_hi2 - bl_at2
let b = blb_hi2 - blb_at2
let up2 = 500 * (a + b + abs(a - b))
let a = bl_at2 - bl_lo2
let b = blb_at2 - blb_lo2
let down2 = 500 * (a + b + abs(a - b))
let kick1 = 0.5 * (up1 + down1 + abs(up1 - down1))
let kick2 = 0.5 * (up2 + down2 + abs(up2 - down2))
echo kick_up_mv = $&up1
echo kick_up_mv = $&up2
echo kick_down_mv = $&down1
echo kick_down_mv = $&down2
echo kickback_mv = $&kick1
echo kickback_mv = $&kick2

* Conditions the run had
let cbl_ff = @cbl[c] * 1e15
let cblb_ff = @cblb[c] * 1e15
let window_ps = (stop - start) * 1e12
echo cbl_ff = $&cbl_ff
echo cbl_ff = $&cblb_ff
echo window_ps = $&window_ps
.endc
.end
