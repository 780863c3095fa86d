* ----------------------------------------------------------------------
* precharge.sp    Precharge and equalise restore testbench
* ----------------------------------------------------------------------

.param vdd=1.8
.include ../spec/sense_amp.spec

* A full-swing pair on the column loads, released by pre_b falling at
* 100 ps and read one precharge window after its 50% point
.param tfall=100p
cbl  bl  0 {cbl}
cblb blb 0 {cbl}
xdut bl blb pre_b vamp sa_precharge
vamp vamp 0 {vdd}
vpre pre_b 0 pwl(0 {vdd} {tfall} {vdd} {tfall + tedge} 0)
.ic v(bl)={vdd} v(blb)=0

* Read time, carried into the control block as a node voltage
vread t_read 0 {tfall + tedge / 2 + tpre}

.tran 2p {tfall + tedge / 2 + tpre + 100p}

.control
run
let tread = v(t_read)[0]
meas tran vbl find v(bl) at=$&tread
meas tran vblb find v(blb) at=$&tread
meas tran vsupply find v(vamp) at=$&tread
let restore = 1000 * abs(vbl - vblb)
let below = 1000 * (vsupply - min(vbl, vblb))
echo restore_mv = $&restore
echo below_vdd_mv = $&below

* Loads read back from the capacitor instances
let load = @cbl[capacitance] * 1e15
echo cbl_ff = $&load
let load = @cblb[capacitance] * 1e15
echo cbl_ff = $&load
.endc
.end
