* ----------------------------------------------------------------------
* sense.sp    Sense delay and energy testbench
* ----------------------------------------------------------------------

.param vdd=1.8
.param dvin=0.1

* Cycle 0 warms up with bl low, cycle 1 reads blb low, cycle 2 reads bl low.
* A line is developed 100 mV below VDD during precharge and is released
* 100 ps before SAE, so it floats while the amplifier fires.
.include lines.inc

xdut bl blb sae dout doutb vamp 0 sa_latch
vamp vamp 0 {vdd}
cdout dout 0 5f
cdoutb doutb 0 5f

.tran 2p 7.8n

.control
run
let vs = v(vamp)[0]
let half = 0.5 * vs
meas tran t_sae1  when v(sae)=$&half rise=2
meas tran t_dout  when v(dout)=$&half rise=1 from=2.6n to=5.2n
meas tran t_sae2  when v(sae)=$&half rise=3
meas tran t_doutb when v(doutb)=$&half rise=1 from=5.2n to=7.8n
meas tran q_cyc1 integ i(vamp) from=2.6n to=5.2n
meas tran q_cyc2 integ i(vamp) from=5.2n to=7.8n
let d_rise_dout  = (t_dout - t_sae1) * 1e12
let d_rise_doutb = (t_doutb - t_sae2) * 1e12
let e_cyc1 = -q_cyc1 * vs * 1e15
let e_cyc2 = -q_cyc2 * vs * 1e15
echo delay_ps = $&d_rise_dout
echo delay_ps = $&d_rise_doutb
echo energy_fj = $&e_cyc1
echo energy_fj = $&e_cyc2
.endc
.end
