* ----------------------------------------------------------------------
* offset.sp    Input offset testbench, bisection within one sample
* ----------------------------------------------------------------------

.param vdd=1.8
.param vin=0
.param vlo=-0.2 vhi=0.2

* Range ends, read by the control block
vrange_lo range_lo 0 {vlo}
vrange_hi range_hi 0 {vhi}

* The pair is set to vin = v(bl) - v(blb) below a VDD common level and
* released 100 ps before SAE.  SAE then stays high for 8 ns, so a read
* near the trip point has time to settle before it is decided at 9.4 ns.
.param tpre=1.5n tedge=62.5p trel=1.4n
vbl_src  bl_src  0 {vdd - 0.5 * (abs(vin) - vin)}
vblb_src blb_src 0 {vdd - 0.5 * (abs(vin) + vin)}
vhold hold 0 pwl(0 1 {trel} 1 {trel+10p} 0)
sbl  bl_src  bl  hold 0 swline
sblb blb_src blb hold 0 swline
.model swline sw vt=0.5 vh=0.1 ron=10 roff=1e13
cbl  bl  0 100f
cblb blb 0 100f
vsae sae 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd})

xdut bl blb sae dout doutb vamp 0 sa_latch
vamp vamp 0 {vdd}
cdout dout 0 5f
cdoutb doutb 0 5f

.tran 10p 9.5n

* A read counts as decided when dout and doutb are more than 0.8 VDD apart.
* Both ends of the range are decided first.  If they agree, or any read is
* undecided, nothing is printed and the run has no offset figure.
.control
op
let lo = v(range_lo)
let hi = v(range_hi)
set lo = "$&lo"
set hi = "$&hi"
set good = 1

alterparam vin = $lo
reset
tran 10p 9.5n
let full = 0.8 * v(vamp)[0]
let dd = v(dout) - v(doutb)
meas tran d_lo find v(dd) at=9.4n
set full = "$&full"
set d_lo = "$&d_lo"
if abs(d_lo) < $full
  set good = 0
end

alterparam vin = $hi
reset
tran 10p 9.5n
let dd = v(dout) - v(doutb)
meas tran d_hi find v(dd) at=9.4n
set d_hi = "$&d_hi"
if abs(d_hi) < $full
  set good = 0
end
if $d_lo * d_hi > 0
  set good = 0
end

* Each step keeps the half of the range whose ends still decide apart.
repeat 12
  if $good = 1
    let mid = 0.5 * ($lo + $hi)
    set mid = "$&mid"
    alterparam vin = $mid
    reset
    tran 10p 9.5n
    let dd = v(dout) - v(doutb)
    meas tran d_mid find v(dd) at=9.4n
    if abs(d_mid) < $full
      set good = 0
    end
    if d_mid * $d_hi > 0
      set hi = $mid
    else
      set lo = $mid
    end
  end
end

if $good = 1
  let offset = 500 * ($lo + $hi)
  echo offset_mv = $&offset
end
.endc
.end
