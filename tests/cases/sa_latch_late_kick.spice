* ----------------------------------------------------------------------
* sa_latch_late_kick.spice    Stand-in that kicks both lines late
* ----------------------------------------------------------------------
* Not an amplifier.  Four loaded inverters delay SAE to node k by about
* 300 ps, and k couples to each line through 10 fF, so each floating
* 100 fF line steps up by VDD x 10/110 well after SAE has risen.  The
* outputs are held low.
.subckt sa_latch bl blb sae dout doutb vdd vss
xn1 n1 sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 n1 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn2 n2 n1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 n2 n1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn3 n3 n2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp3 n3 n2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn4 k  n3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp4 k  n3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
cn1 n1 vss 8f
cn2 n2 vss 8f
cn3 n3 vss 8f
ck1 k bl  10f
ck2 k blb 10f
xh1 dout  vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xh2 doutb vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
