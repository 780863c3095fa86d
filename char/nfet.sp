* ----------------------------------------------------------------------
* nfet.sp    Device constants bench of nfet_01v8
* ----------------------------------------------------------------------
* Run by sizing/elmsense char after char/header.sp and a line that sets
* vdd (V), width and length (um), area (um^2) and perimeter (um).
* Source and body of every device are at ground.
*
* The transfer sweep at Vds = vdd is written to sweep.txt.  vth is where
* the tangent of sqrt(Id) at its steepest point meets zero, and
* kprime = 2 Id(vdd) length / (width (vdd - vth)^2).  The current at
* vth + 0.25 V sets the bias of the Pelgrom bench.
*
* Capacitances come from AC currents at 1 MHz.  cgg is taken in strong
* inversion (Vgs = vdd, Vds = 0) and cgd with the channel off (Vgs = 0,
* Vds = vdd), where the gate sees the drain only through overlap and
* fringe.  cov = cgd / width and cox = (cgg - 2 cov width) / (width length).
*
* Three devices at 0 V give the junction.  They differ only in drain
* and source area or perimeter, so cj = (cj2 - cj1) / (2 area) and
* cjsw = (cj3 - cj1) / (2 perimeter), and the gate-edge sidewall and the
* overlap, equal in all three, drop out.  Drain and source are tied and
* driven together, because at Vds = 0 the model takes either terminal as
* the drain and the current of one junction alone then jumps with L.

* Transfer sweep
vgate   g    0  0
vdrain  d    0  {vdd}
xsweep  d    g  0  0  sky130_fd_pr__nfet_01v8  w={width} l={length} nf=1

* Gate in strong inversion
von     gon  0  dc {vdd} ac 1
xon     0    gon 0 0  sky130_fd_pr__nfet_01v8  w={width} l={length} nf=1

* Gate to drain, channel off
vgoff   goff 0  0
vdoff   doff 0  dc {vdd} ac 1
xoff    doff goff 0 0 sky130_fd_pr__nfet_01v8  w={width} l={length} nf=1

* Junctions at 0 V
vj1     dj1  0  dc 0 ac 1
vj2     dj2  0  dc 0 ac 1
vj3     dj3  0  dc 0 ac 1
xj1     dj1  0  dj1 0  sky130_fd_pr__nfet_01v8  w={width} l={length} nf=1
+ ad={area} as={area} pd={perimeter} ps={perimeter}
xj2     dj2  0  dj2 0  sky130_fd_pr__nfet_01v8  w={width} l={length} nf=1
+ ad={2*area} as={2*area} pd={perimeter} ps={perimeter}
xj3     dj3  0  dj3 0  sky130_fd_pr__nfet_01v8  w={width} l={length} nf=1
+ ad={area} as={area} pd={2*perimeter} ps={2*perimeter}

.control
op
let top = v(d)
set top = "$&top"
dc vgate 0 $top 0.005
let id = -i(vdrain)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt id

ac lin 1 1e6 1e6
let omega = 2 * pi * frequency
let cgg = abs(imag(i(von))) / omega
let cgd = abs(imag(i(vgoff))) / omega
let cj1 = abs(imag(i(vj1))) / omega
let cj2 = abs(imag(i(vj2))) / omega
let cj3 = abs(imag(i(vj3))) / omega
echo cgg = $&cgg
echo cgd = $&cgd
echo cj1 = $&cj1
echo cj2 = $&cj2
echo cj3 = $&cj3
.endc
