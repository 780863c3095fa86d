* ----------------------------------------------------------------------
* standby.sp    Standby leakage testbench
* ----------------------------------------------------------------------

.param vdd=1.8
.include ../spec/sense_amp.spec

* SAE low, both lines at VDD and both outputs loaded as in a read.  The
* leakage is the DC current drawn from the amplifier's own supply.
vbl  bl  0 {vdd}
vblb blb 0 {vdd}
vsae sae 0 0

xdut bl blb sae dout doutb vamp 0 sa_latch
vamp vamp 0 {vdd}
cdout  dout  0 {cload}
cdoutb doutb 0 {cload}

.control
op
let leak = -1e9 * i(vamp)
echo leakage_na = $&leak

* Levels the run had, as a share of VDD: SAE and both outputs low, the
* lines at VDD
let vs = v(vamp)
let sae_vdd = v(sae) / vs
let dout_vdd = v(dout) / vs
let doutb_vdd = v(doutb) / vs
let bl_vdd = v(bl) / vs
let blb_vdd = v(blb) / vs
echo sae_vdd = $&sae_vdd
echo out_vdd = $&dout_vdd
echo out_vdd = $&doutb_vdd
echo bl_vdd = $&bl_vdd
echo bl_vdd = $&blb_vdd
.endc
.end
