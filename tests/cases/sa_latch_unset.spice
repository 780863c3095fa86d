* ----------------------------------------------------------------------
* sa_latch_unset.spice    Netlist with an unset length and a garbled width
* ----------------------------------------------------------------------
* As xschem writes it when l_tail is not set and w_input reads 2.0x.
* Stands in for the raw netlist of sa_latch, so the netlist rule must
* refuse it.
.subckt sa_latch bl blb sae dout doutb vdd vss
XMI1 x1 g1 tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.0x nf=1 mult=1 m=1
XMI2 x2 g2 tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.0x nf=1 mult=1 m=1
XMT0 tail sae vss vss sky130_fd_pr__nfet_01v8 L=? W=0.42 nf=1
+ mult=1 m=1
XMT1 tail sae vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
.end
