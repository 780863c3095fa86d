* symmetry_no_pair_net.spice    Netlist without the pair net g2
* ----------------------------------------------------------------------
* symmetry_mirrored.spice with every device and capacitor on g2 removed.
.subckt sa_latch bl blb sae dout doutb vdd vss
X0 x1__a_402_682t0 qb__a_520_1048t1 q__a_152_1454t0 vss__label3xt1 sky130_fd_pr__nfet_01v8 w=0.6 l=0.35
X1 x2 q qb__a_520_1048n2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35
X2 q qb vdd__label2xn83 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X3 qb__a_520_1048t1 q__a_152_1454n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X4 tail__a_542_244t0 g1 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X6 tail sae__label4xt3 vss__label3xt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 g1__a_400_2235n0 sae bl__label0xt0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 dout__label5xt0 q__a_152_1454t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 doutb__label6xt1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 q q__a_152_1454t0 212.4
Rw1 q__a_152_1454t0 q__a_152_1454n0 96.1
Rw2 qb__a_520_1048t1 qb__a_520_1048n2 301.7
Rw3 x2 x2__a_702_1074t2 88.0
Cw0 0 q 50e-18
Cw1 0 qb__a_520_1048n2 50e-18
Cw2 bl__label0xt0 dout 4e-18
Cw3 bl__label0xt0 g1 90e-18
Cw4 bl__label0xt0 g1__a_400_2235n0 90e-18
Cw5 bl__label0xt0 q 5e-18
Cw6 bl__label0xt0 sae 23e-18
Cw7 bl__label0xt0 vdd 95e-18
Cw8 bl__label0xt0 vdd__label2xn83 95e-18
Cw9 blb__label1xt0 doutb__label6xt1 4e-18
Cw10 blb__label1xt0 qb__a_520_1048n2 5e-18
Cw11 blb__label1xt0 sae 23e-18
Cw12 blb__label1xt0 vdd 95e-18
Cw13 blb vdd__label2xn83 95e-18
Cw14 dout__label5xt0 doutb__label6xt1 20e-18
Cw15 dout__label5xt0 g1 100e-18
Cw16 dout g1__a_400_2235n0 100e-18
Cw17 dout__label5xt0 q 30e-18
Cw18 dout q__a_152_1454n0 30e-18
Cw19 dout__label5xt0 q__a_152_1454t0 30e-18
Cw20 dout__label5xt0 sae 50e-18
Cw21 dout sae__label4xt3 50e-18
Cw22 dout__label5xt0 vdd 250e-18
Cw23 dout vdd__label2xn83 250e-18
Cw24 dout__label5xt0 vss 200e-18
Cw25 dout vss__label3xt1 200e-18
Cw26 doutb__label6xt1 qb__a_520_1048n2 45e-18
Cw27 doutb__label6xt1 qb__a_520_1048t1 45e-18
Cw28 doutb__label6xt1 sae 50e-18
Cw29 doutb__label6xt1 sae__label4xt3 50e-18
Cw30 doutb__label6xt1 vdd 250e-18
Cw31 doutb__label6xt1 vdd__label2xn83 250e-18
Cw32 doutb__label6xt1 vss 200e-18
Cw33 doutb__label6xt1 vss__label3xt1 200e-18
Cw34 g1__a_400_2235n0 q 133.333e-18
Cw35 g1 q__a_152_1454n0 133.333e-18
Cw36 g1__a_400_2235n0 q__a_152_1454t0 133.333e-18
Cw37 g1__a_400_2235n0 sae 125e-18
Cw38 g1 sae__label4xt3 125e-18
Cw39 g1__a_400_2235n0 tail 150e-18
Cw40 g1 tail__a_542_244t0 150e-18
Cw41 g1__a_400_2235n0 vss 450e-18
Cw42 g1 vss__label3xt1 450e-18
Cw43 g1__a_400_2235n0 x1__a_402_682t0 145e-18
Cw44 g1 x1 145e-18
Cw45 q__a_152_1454t0 qb__a_520_1048n2 366.667e-18
Cw46 q qb__a_520_1048t1 366.667e-18
Cw47 q__a_152_1454n0 qb__a_520_1048n2 366.667e-18
Cw48 q__a_152_1454t0 sae 266.667e-18
Cw49 q sae__label4xt3 266.667e-18
Cw50 q__a_152_1454n0 sae 266.667e-18
Cw51 q__a_152_1454t0 vdd 300e-18
Cw52 q vdd__label2xn83 300e-18
Cw53 q__a_152_1454n0 vdd 300e-18
Cw54 q__a_152_1454t0 vss 400e-18
Cw55 q vss__label3xt1 400e-18
Cw56 q__a_152_1454n0 vss 400e-18
Cw57 q__a_152_1454t0 x1__a_402_682t0 100e-18
Cw58 q x1 100e-18
Cw59 q__a_152_1454n0 x1__a_402_682t0 100e-18
Cw60 q__a_152_1454t0 x2 40e-18
Cw61 q x2__a_702_1074n1 40e-18
Cw62 q__a_152_1454n0 x2__a_702_1074t2 40e-18
Cw63 qb__a_520_1048t1 sae 400e-18
Cw64 qb__a_520_1048n2 sae__label4xt3 400e-18
Cw65 qb__a_520_1048t1 vdd 450e-18
Cw66 qb__a_520_1048n2 vdd__label2xn83 450e-18
Cw67 qb__a_520_1048t1 vss 600e-18
Cw68 qb__a_520_1048n2 vss__label3xt1 600e-18
Cw69 qb__a_520_1048t1 x1__a_402_682t0 60e-18
Cw70 qb__a_520_1048n2 x1 60e-18
Cw71 qb__a_520_1048t1 x2 100e-18
Cw72 qb__a_520_1048n2 x2__a_702_1074n1 100e-18
Cw73 qb__a_520_1048t1 x2__a_702_1074t2 100e-18
Cw74 sae__label4xt3 tail 300e-18
Cw75 sae tail__a_542_244t0 300e-18
Cw76 sae__label4xt3 vdd 750e-18
Cw77 sae vdd__label2xn83 750e-18
Cw78 sae__label4xt3 x1__a_402_682t0 45e-18
Cw79 sae__label4xt3 x2 45e-18
Cw80 tail__a_542_244t0 vss 1000e-18
Cw81 tail vss__label3xt1 1000e-18
Cw82 tail__a_542_244t0 x1__a_402_682t0 140e-18
Cw83 tail x1 140e-18
Cw84 tail__a_542_244t0 x2 93.3333e-18
Cw85 tail x2__a_702_1074n1 93.3333e-18
Cw86 tail__a_542_244t0 x2__a_702_1074t2 93.3333e-18
Cw87 vdd__label2xn83 vss 1500e-18
Cw88 vdd vss__label3xt1 1500e-18
Cw89 vss__label3xt1 x1__a_402_682t0 300e-18
Cw90 vss x1 300e-18
Cw91 vss__label3xt1 x2 200e-18
Cw92 vss x2__a_702_1074n1 200e-18
Cw93 vss__label3xt1 x2__a_702_1074t2 200e-18
Cw94 x1 x2 166.667e-18
Cw95 x1__a_402_682t0 x2__a_702_1074n1 166.667e-18
Cw96 x1 x2__a_702_1074t2 166.667e-18
.ends sa_latch
