* symmetry_unextracted.spice    Netlist with devices and no capacitors
* ----------------------------------------------------------------------
* The devices of symmetry_mirrored.spice alone, as a netlist written
* without extraction would hold them.
.subckt sa_latch bl blb sae dout doutb vdd vss
X0 x1__a_402_682t0 qb__a_520_1048t1 q__a_152_1454t0 vss__label3xt1 sky130_fd_pr__nfet_01v8 w=0.6 l=0.35
X1 x2 q qb__a_520_1048n2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35
X2 q qb vdd__label2xn83 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X3 qb__a_520_1048t1 q__a_152_1454n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X4 tail__a_542_244t0 g1 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X5 x2__a_702_1074t2 g2__a_730_594t0 tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X6 tail sae__label4xt3 vss__label3xt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 g1__a_400_2235n0 sae bl__label0xt0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X8 blb sae g2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 dout__label5xt0 q__a_152_1454t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 doutb__label6xt1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 q q__a_152_1454t0 212.4
Rw1 q__a_152_1454t0 q__a_152_1454n0 96.1
Rw2 qb__a_520_1048t1 qb__a_520_1048n2 301.7
Rw3 x2 x2__a_702_1074t2 88.0
.ends sa_latch
