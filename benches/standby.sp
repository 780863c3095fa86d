* ----------------------------------------------------------------------
* standby.sp    Standby leakage testbench
* ----------------------------------------------------------------------

.param vdd=1.8

* SAE low, both lines and both outputs loaded as in a read.  The leakage
* is the DC current drawn from the amplifier's own supply.
vbl  bl  0 {vdd}
vblb blb 0 {vdd}
vsae sae 0 0

xdut bl blb sae dout doutb vamp 0 sa_latch
vamp vamp 0 {vdd}
cdout dout 0 5f
cdoutb doutb 0 5f

.control
op
let leak = -1e9 * i(vamp)
echo leakage_na = $&leak
.endc
.end
