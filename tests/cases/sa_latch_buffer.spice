* ----------------------------------------------------------------------
* sa_latch_buffer.spice    Stand-in whose outputs buffer SAE
* ----------------------------------------------------------------------
* Not an amplifier.  Each output is SAE through two small inverters, so
* both outputs rise and fall once in every cycle and the supply delivers
* about 2 x (5 fF load + drain and wiring) x VDD^2 a cycle.  The lines
* see nothing.
.subckt sa_latch bl blb sae dout doutb vdd vss
xn1 n1    sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 n1    sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2 dout  n1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 dout  n1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn3 n3    sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp3 n3    sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn4 doutb n3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp4 doutb n3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
