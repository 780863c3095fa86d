* ----------------------------------------------------------------------
* sa_latch_garbled.spice    Amplifier netlist with a broken device line
* ----------------------------------------------------------------------
* Candidate iso6 with the model name dropped from xmi1, so no bench may
* read a figure from it.
.subckt sa_latch bl blb sae dout doutb vdd vss
xmi1 x1 g1 tail vss w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2 x2 g2 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1 q qb x1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xml2 qb q x2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12179999999999999 as=0.12179999999999999 pd=1.42 ps=1.42
xmp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12179999999999999 as=0.12179999999999999 pd=1.42 ps=1.42
xmr0 q sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12179999999999999 as=0.12179999999999999 pd=1.42 ps=1.42
xmr1 qb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12179999999999999 as=0.12179999999999999 pd=1.42 ps=1.42
xmt0 tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12179999999999999 as=0.12179999999999999 pd=1.42 ps=1.42
xmt1 tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12179999999999999 as=0.12179999999999999 pd=1.42 ps=1.42
xmt2 tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12179999999999999 as=0.12179999999999999 pd=1.42 ps=1.42
xmt3 tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12179999999999999 as=0.12179999999999999 pd=1.42 ps=1.42
xmon1 dout q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12179999999999999 as=0.12179999999999999 pd=1.42 ps=1.42
xmop1 dout q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24359999999999998 as=0.24359999999999998 pd=2.26 ps=2.26
xmon2 doutb qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12179999999999999 as=0.12179999999999999 pd=1.42 ps=1.42
xmop2 doutb qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24359999999999998 as=0.24359999999999998 pd=2.26 ps=2.26
xmpa1 g1 sae bl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa2 g2 sae blb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
