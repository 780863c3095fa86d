* ----------------------------------------------------------------------
* offset.sp    Input offset and dead band testbench
* ----------------------------------------------------------------------

.param vdd=1.8
.param vin=0
.param vlo=-0.2 vhi=0.2
.include ../spec/sense_amp.spec

* Range ends, and the decision time at one volt a second
vrange_lo range_lo 0 {vlo}
vrange_hi range_hi 0 {vhi}
vtdec     t_dec    0 {tpre+tsae}

* Lines held at vin = v(bl) - v(blb) below VDD until trel
vbl_src  bl_src  0 {vdd - 0.5 * (abs(vin) - vin)}
vblb_src blb_src 0 {vdd - 0.5 * (abs(vin) + vin)}
vhold hold 0 pwl(0 1 {trel} 1 {trel+10p} 0)
sbl  bl_src  bl  hold 0 swline
sblb blb_src blb hold 0 swline
.model swline sw vt=0.5 vh=0.1 ron=10 roff=1e13
cbl  bl  0 {cbl}
cblb blb 0 {cbl}

vsae sae 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd})

xdut bl blb sae dout doutb vamp 0 sa_latch
vamp vamp 0 {vdd}
cdout  dout  0 {cload}
cdoutb doutb 0 {cload}

.tran 10p {tpre+tsae}

.control
op

* Supply, decision threshold, time and range
let vs    = v(vamp)
let full  = 0.8 * vs
let tdec  = v(t_dec)
let vlo   = v(range_lo)
let vhi   = v(range_hi)
set full  = "$&full"
set tdec  = "$&tdec"
set vlo   = "$&vlo"
set vhi   = "$&vhi"

* Conditions of the run
let cbl_ff    = @cbl[c] * 1e15
let cblb_ff   = @cblb[c] * 1e15
let cload_ff  = @cdout[c] * 1e15
let cloadb_ff = @cdoutb[c] * 1e15
echo cbl_ff = $&cbl_ff
echo cbl_ff = $&cblb_ff
echo cload_ff = $&cload_ff
echo cload_ff = $&cloadb_ff

* Search state
* Each transient starts a plot of its own, so a value that must outlive
* one read is kept in a shell variable.  up_lo and up_hi bound the upper
* edge and down_lo and down_hi the lower one.  Both brackets move together
* until the first undecided read.
set steps      = 12
set transients = 0
set ends       = 0
set good       = 1
set joint      = 1
set up_steps   = 0
set down_steps = 0
set up_lo      = $vlo
set up_hi      = $vhi
set down_lo    = $vlo
set down_hi    = $vhi
set more       = 1

while $more = 1

  * Input of this read
  if $ends = 0
    set vin = $vlo
  else
    if $ends = 1
      set vin = $vhi
    else
      if $up_steps < $steps
        let mid = 0.5 * ($up_lo + $up_hi)
      else
        let mid = 0.5 * ($down_lo + $down_hi)
      end
      set vin = "$&mid"
    end
  end

  * Read, decided at the end of the SAE window
  alterparam vin = $vin
  reset
  tran 10p $tdec
  let swing = v(dout) - v(doutb)
  let last  = swing[length(swing) - 1]
  let high  = last gt $full
  let low   = last lt (0 - $full)
  let count = $transients + 1
  set last  = "$&last"
  set high  = "$&high"
  set low   = "$&low"
  set transients = "$&count"

  * Range ends
  if $ends = 0
    set d_lo = $last
    if $low = 0
      set good = 0
    end
  end
  if $ends = 1
    set d_hi = $last
    if $high = 0
      set good = 0
    end
  end

  * Joint bisection, split at the first undecided read
  if $ends = 2
    if $joint = 1
      if $high = 1
        set up_hi   = $vin
        set down_hi = $vin
      else
        if $low = 1
          set up_lo   = $vin
          set down_lo = $vin
        else

          * Undecided, so neither high nor low
          set up_lo   = $vin
          set down_hi = $vin
          set joint   = 0
        end
      end
      let count = $up_steps + 1
      set up_steps   = "$&count"
      set down_steps = "$&count"
    else

      * Each edge on its own, the upper one first
      if $up_steps < $steps
        if $high = 1
          set up_hi = $vin
        else
          set up_lo = $vin
        end
        let count = $up_steps + 1
        set up_steps = "$&count"
      else
        if $low = 1
          set down_lo = $vin
        else
          set down_hi = $vin
        end
        let count = $down_steps + 1
        set down_steps = "$&count"
      end
    end
  end

  if $ends < 2
    let count = $ends + 1
    set ends = "$&count"
  end

  * Next read, if any
  set more = 0
  if $ends < 2
    set more = 1
  end
  if $good = 1
    if $down_steps < $steps
      set more = 1
    end
  end
end

* Figures
echo d_lo = $d_lo
echo d_hi = $d_hi
echo transients = $transients
if $good = 1
  let upper    = 1000 * $up_hi
  let lower    = 1000 * $down_lo
  let offset   = 0.5 * (upper + lower)
  let deadband = 0.5 * (upper - lower)
  echo upper_mv = $&upper
  echo lower_mv = $&lower
  echo offset_mv = $&offset
  echo deadband_mv = $&deadband
end
.endc
.end
