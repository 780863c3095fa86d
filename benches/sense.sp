* ----------------------------------------------------------------------
* sense.sp    Sense delay and energy testbench
* ----------------------------------------------------------------------

.param vdd=1.8

* Cycle 0 is the first read after idle, from the operating point, with
* bl low; cycle 1 reads blb low and cycle 2 bl low, each after a read of
* the opposite data
.include lines.inc

.tran 2p {3*tcyc}

.control
run
let vs = v(vamp)[0]
let half = 0.5 * vs
let cyc = v(t_cyc)[0]
let end1 = 2 * cyc
let end2 = 3 * cyc

* Delay of all three reads
meas tran t_sae0  when v(sae)=$&half rise=1
meas tran t_doutb0 when v(doutb)=$&half rise=1 from=0 to=$&cyc
meas tran t_sae1  when v(sae)=$&half rise=2
meas tran t_dout  when v(dout)=$&half rise=1 from=$&cyc to=$&end1
meas tran t_sae2  when v(sae)=$&half rise=3
meas tran t_doutb when v(doutb)=$&half rise=1 from=$&end1 to=$&end2
let d_idle_doutb = (t_doutb0 - t_sae0) * 1e12
let d_rise_dout  = (t_dout - t_sae1) * 1e12
let d_rise_doutb = (t_doutb - t_sae2) * 1e12
echo delay_idle_ps = $&d_idle_doutb
echo delay_ps = $&d_idle_doutb
echo delay_ps = $&d_rise_dout
echo delay_ps = $&d_rise_doutb

* Energy of cycles 1 and 2.  Cycle 0 starts with every node already
* reset, so its window would leave out the precharge charge.
meas tran q_cyc1 integ i(vamp) from=$&cyc to=$&end1
meas tran q_cyc2 integ i(vamp) from=$&end1 to=$&end2
let e_cyc1 = -q_cyc1 * vs * 1e15
let e_cyc2 = -q_cyc2 * vs * 1e15
echo energy_fj = $&e_cyc1
echo energy_fj = $&e_cyc2

* Levels at the delay crossings, as a share of VDD
meas tran v_sae1 find v(sae) at=t_sae1
meas tran v_dout find v(dout) at=t_dout
meas tran v_doutb find v(doutb) at=t_doutb
let sae_at = v_sae1 / vs
let dout_at = v_dout / vs
let doutb_at = v_doutb / vs
echo cross_vdd = $&sae_at
echo cross_vdd = $&dout_at
echo cross_vdd = $&doutb_at

* Conditions the run had: line and load capacitance, SAE edge from 10%
* to 90% and the input differential at the start of each SAE edge
let lo = 0.1 * vs
let hi = 0.9 * vs
meas tran sae_edge trig v(sae) val=$&lo rise=2 targ v(sae) val=$&hi rise=2
let sae_edge_ps = sae_edge * 1e12
let vdiff = v(bl) - v(blb)
let vdiffb = v(blb) - v(bl)
let t_start1 = t_sae1 - 0.5 * sae_edge / 0.8
let t_start2 = t_sae2 - 0.5 * sae_edge / 0.8
meas tran dv1 find vdiff at=$&t_start1
meas tran dv2 find vdiffb at=$&t_start2
let dvin_mv1 = dv1 * 1000
let dvin_mv2 = dv2 * 1000
let cbl_ff = @cbl[c] * 1e15
let cblb_ff = @cblb[c] * 1e15
let cload_ff = @cdout[c] * 1e15
let cloadb_ff = @cdoutb[c] * 1e15
echo cbl_ff = $&cbl_ff
echo cbl_ff = $&cblb_ff
echo cload_ff = $&cload_ff
echo cload_ff = $&cloadb_ff
echo sae_edge_ps = $&sae_edge_ps
echo dvin_mv = $&dvin_mv1
echo dvin_mv = $&dvin_mv2
.endc
.end
