* ----------------------------------------------------------------------
* pelgrom_nfet.sp    Threshold mismatch bench of nfet_01v8 pairs
* ----------------------------------------------------------------------
* Run by sizing/elmsense char after char/header.sp with the mismatch
* models on.  It fills <width> and <length> (um), <vds> and <vgate> (V)
* and <ibias> (A), and writes every element line holding <n> once for
* each pair, n = 1 to the pairs of the run, so each device draws its own
* mismatch from the seed.
*
* Each drain is held at vds = vdd.  The F source returns the drain
* current to the gate node, where ibias is drawn off, so the operating
* point holds Id = ibias exactly.  ibias is the current of the nominal
* device at 0.25 V above its vth (char/nfet.sp), and <vgate> is that gate
* voltage, given as a nodeset.  At equal current and drain voltage the
* gates differ by the threshold difference, so sigma(dVT) is the
* deviation of v(a<n>) - v(b<n>) over the pairs, taken by
* sizing/elmsense char from pairs.raw.

* Tight tolerances, because dVT of the widest pairs is a few mV on a
* gate near 0.9 V.
.options reltol=1e-6 vntol=1e-9

* Pair
vda<n>  da<n>  0     <vds>
vdb<n>  db<n>  0     <vds>
xa<n>   da<n>  a<n>  0  0  sky130_fd_pr__nfet_01v8  w=<width> l=<length> nf=1
xb<n>   db<n>  b<n>  0  0  sky130_fd_pr__nfet_01v8  w=<width> l=<length> nf=1
fa<n>   a<n>   0     vda<n>  1
fb<n>   b<n>   0     vdb<n>  1
ia<n>   a<n>   0     <ibias>
ib<n>   b<n>   0     <ibias>
.nodeset v(a<n>)=<vgate> v(b<n>)=<vgate>

.control
op
set filetype=ascii
write pairs.raw
.endc
