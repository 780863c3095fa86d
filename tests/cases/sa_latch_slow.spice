* ----------------------------------------------------------------------
* sa_latch_slow.spice    Skewed amplifier slowed by load on q and qb
* ----------------------------------------------------------------------
* sa_latch_skewed.spice with 70 fF from each of q and qb to vss, so the
* latch regenerates too slowly for a read within about 60 mV of the trip
* point to reach 0.8 VDD in the 1 ns SAE window.  Both range ends of the
* offset bench still decide, and the skew keeps the trip point well below
* zero.
.subckt sa_latch bl blb sae dout doutb vdd vss
xmi1 x1 g1 tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xmi2 x2 g2 tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
xml1 q qb x1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xml2 qb q x2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xmp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xmp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xmr0 q sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmr1 qb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmr2 x1 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmr3 x2 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmt0 tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmt1 tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmt2 tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmt3 tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmon1 dout q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmop1 dout q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmon2 doutb qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmop2 doutb qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmpa1 g1 sae bl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmpa2 g2 sae blb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmh1 vss g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmh2 vss g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
cq  q  vss 70f
cqb qb vss 70f
.ends
