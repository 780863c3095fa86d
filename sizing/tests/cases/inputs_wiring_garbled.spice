* inputs_wiring_garbled.spice    A capacitor value with a stray letter on line 8
* ----------------------------------------------------------------------
.subckt inv in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
R0 in in__n0 10
C0 in vss 1.5f
C1 out vss 2.2x
.ends inv
