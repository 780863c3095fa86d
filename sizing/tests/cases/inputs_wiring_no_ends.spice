* inputs_wiring_no_ends.spice    The subcircuit opened on line 3 is never closed
* ----------------------------------------------------------------------
.subckt inv in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 in in__n0 10
C0 in vss 1.5f
