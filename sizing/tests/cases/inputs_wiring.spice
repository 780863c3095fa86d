* inputs_wiring.spice    Small RC-extracted inverter for the wiring reader
* ----------------------------------------------------------------------
* Totals by hand, nets folded to lower case:
*   in    C0 1.5 (in to in, once) + C1 0.25 + C4 1.0    = 2.75 fF
*         R0 10 + R1 250.5 + R2 2.5k                    = 2760.5 ohm
*   out   C1 0.25 + C2 2.2 + C3 0.5                     = 2.95 fF
*         R3 100 + R4 400 (on a continuation line)      = 500 ohm
*   vdd   C3 0.5                                        = 0.5 fF, 0 ohm
*   vss   C2 2.2 + C4 1.0                               = 3.2 fF, 0 ohm
* R5 joins two nets and counts on neither.  The subcircuit other must
* not be read.
.subckt other a b
C9 a b 1f
R9 a a__n0 100
.ends other

.subckt inv in out vdd vss
X0 out__t0 in__t0 vss__t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 out__t1 in__t1 vdd__t0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
R0 in in__n0 10
R1 in__n0 in__t0 250.5
R2 in__n0 in__t1 2.5k
R3 out out__t0 100
R4 out__t0 out__t1
+ 400
R5 vdd__t0 vss__t0 1meg
C0 in in__n0 1.5f
C1 in__t0 out__t0 0.25f
C2 out vss 2.2e-15
c3 OUT__T1 vdd 500a
C4 in__n0 vss 0.001p
.ends inv
