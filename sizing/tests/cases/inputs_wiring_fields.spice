* inputs_wiring_fields.spice    A resistor with its value dropped on line 6
* ----------------------------------------------------------------------
.subckt inv in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
R0 in in__n0
C0 in vss 1.5f
.ends inv
