* symmetry_mirrored.spice    Mirrored pairs split into pieces, must pass
* ----------------------------------------------------------------------
* Every pair is the mirror image of its partner once the NET__* pieces
* are summed, though the two members are split into different pieces.
* q couples to x1 as qb does to x2 (0.30 fF) and q to x2 as qb to x1
* (0.12 fF), so a check against the same third net would see 0.18 fF.
* q and qb each couple 0.05 fF to ground node 0, and a few values carry
* SPICE scale suffixes.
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
Cw0 0 q 50e-18
Cw1 0 qb__a_520_1048n2 50e-18
Cw2 bl__label0xt0 dout 4e-18
Cw3 bl__label0xt0 g1 0.09f
Cw4 bl__label0xt0 g1__a_400_2235n0 90e-18
Cw5 bl__label0xt0 q 5e-18
Cw6 bl__label0xt0 sae 23e-18
Cw7 bl__label0xt0 vdd 95a
Cw8 bl__label0xt0 vdd__label2xn83 95e-18
Cw9 blb__label1xt0 doutb__label6xt1 4e-18
Cw10 blb__label1xt0 g2 60e-18
Cw11 blb g2__a_730_594n1 60e-18
Cw12 blb__label1xt0 g2__a_730_594t0 6e-05p
Cw13 blb__label1xt0 qb__a_520_1048n2 5e-18
Cw14 blb__label1xt0 sae 23e-18
Cw15 blb__label1xt0 vdd 95e-18
Cw16 blb vdd__label2xn83 95e-18
Cw17 dout__label5xt0 doutb__label6xt1 20e-18
Cw18 dout__label5xt0 g1 100e-18
Cw19 dout g1__a_400_2235n0 100e-18
Cw20 dout__label5xt0 q 0.03fF
Cw21 dout q__a_152_1454n0 30e-18
Cw22 dout__label5xt0 q__a_152_1454t0 30e-18
Cw23 dout__label5xt0 sae 50e-18
Cw24 dout sae__label4xt3 50e-18
Cw25 dout__label5xt0 vdd 2.5e-16
Cw26 dout vdd__label2xn83 250e-18
Cw27 dout__label5xt0 vss 200e-18
Cw28 dout vss__label3xt1 200e-18
Cw29 doutb__label6xt1 g2 66.6667e-18
Cw30 doutb__label6xt1 g2__a_730_594n1 66.6667e-18
Cw31 doutb__label6xt1 g2__a_730_594t0 66.6667e-18
Cw32 doutb__label6xt1 qb__a_520_1048n2 45e-18
Cw33 doutb__label6xt1 qb__a_520_1048t1 45e-18
Cw34 doutb__label6xt1 sae 50e-18
Cw35 doutb__label6xt1 sae__label4xt3 50e-18
Cw36 doutb__label6xt1 vdd 250e-18
Cw37 doutb__label6xt1 vdd__label2xn83 250e-18
Cw38 doutb__label6xt1 vss 200e-18
Cw39 doutb__label6xt1 vss__label3xt1 200e-18
Cw40 g1__a_400_2235n0 g2 146.667e-18
Cw41 g1 g2__a_730_594n1 146.667e-18
Cw42 g1__a_400_2235n0 g2__a_730_594t0 146.667e-18
Cw43 g1__a_400_2235n0 q 133.333e-18
Cw44 g1 q__a_152_1454n0 133.333e-18
Cw45 g1__a_400_2235n0 q__a_152_1454t0 133.333e-18
Cw46 g1__a_400_2235n0 sae 125e-18
Cw47 g1 sae__label4xt3 125e-18
Cw48 g1__a_400_2235n0 tail 150e-18
Cw49 g1 tail__a_542_244t0 150e-18
Cw50 g1__a_400_2235n0 vss 450e-18
Cw51 g1 vss__label3xt1 450e-18
Cw52 g1__a_400_2235n0 x1__a_402_682t0 145e-18
Cw53 g1 x1 145e-18
Cw54 g2__a_730_594t0 qb__a_520_1048n2 133.333e-18
Cw55 g2 qb__a_520_1048t1 133.333e-18
Cw56 g2__a_730_594n1 qb__a_520_1048n2 133.333e-18
Cw57 g2__a_730_594t0 sae 83.3333e-18
Cw58 g2 sae__label4xt3 83.3333e-18
Cw59 g2__a_730_594n1 sae 83.3333e-18
Cw60 g2__a_730_594t0 tail 100e-18
Cw61 g2 tail__a_542_244t0 100e-18
Cw62 g2__a_730_594n1 tail 100e-18
Cw63 g2__a_730_594t0 vss 300e-18
Cw64 g2 vss__label3xt1 300e-18
Cw65 g2__a_730_594n1 vss 300e-18
Cw66 g2__a_730_594t0 x2 96.6667e-18
Cw67 g2 x2__a_702_1074n1 96.6667e-18
Cw68 g2__a_730_594n1 x2__a_702_1074t2 96.6667e-18
Cw69 q__a_152_1454t0 qb__a_520_1048n2 366.667e-18
Cw70 q qb__a_520_1048t1 366.667e-18
Cw71 q__a_152_1454n0 qb__a_520_1048n2 366.667e-18
Cw72 q__a_152_1454t0 sae 266.667e-18
Cw73 q sae__label4xt3 266.667e-18
Cw74 q__a_152_1454n0 sae 266.667e-18
Cw75 q__a_152_1454t0 vdd 300e-18
Cw76 q vdd__label2xn83 300e-18
Cw77 q__a_152_1454n0 vdd 300e-18
Cw78 q__a_152_1454t0 vss 400e-18
Cw79 q vss__label3xt1 400e-18
Cw80 q__a_152_1454n0 vss 400e-18
Cw81 q__a_152_1454t0 x1__a_402_682t0 100e-18
Cw82 q x1 100e-18
Cw83 q__a_152_1454n0 x1__a_402_682t0 100e-18
Cw84 q__a_152_1454t0 x2 40e-18
Cw85 q x2__a_702_1074n1 40e-18
Cw86 q__a_152_1454n0 x2__a_702_1074t2 40e-18
Cw87 qb__a_520_1048t1 sae 400e-18
Cw88 qb__a_520_1048n2 sae__label4xt3 400e-18
Cw89 qb__a_520_1048t1 vdd 450e-18
Cw90 qb__a_520_1048n2 vdd__label2xn83 450e-18
Cw91 qb__a_520_1048t1 vss 600e-18
Cw92 qb__a_520_1048n2 vss__label3xt1 600e-18
Cw93 qb__a_520_1048t1 x1__a_402_682t0 60e-18
Cw94 qb__a_520_1048n2 x1 60e-18
Cw95 qb__a_520_1048t1 x2 100e-18
Cw96 qb__a_520_1048n2 x2__a_702_1074n1 100e-18
Cw97 qb__a_520_1048t1 x2__a_702_1074t2 100e-18
Cw98 sae__label4xt3 tail 300e-18
Cw99 sae tail__a_542_244t0 300e-18
Cw100 sae__label4xt3 vdd 750e-18
Cw101 sae vdd__label2xn83 750e-18
Cw102 sae__label4xt3 x1__a_402_682t0 45e-18
Cw103 sae__label4xt3 x2 45e-18
Cw104 tail__a_542_244t0 vss 1000e-18
Cw105 tail vss__label3xt1 1000e-18
Cw106 tail__a_542_244t0 x1__a_402_682t0 140e-18
Cw107 tail x1 140e-18
Cw108 tail__a_542_244t0 x2 93.3333e-18
Cw109 tail x2__a_702_1074n1 93.3333e-18
Cw110 tail__a_542_244t0 x2__a_702_1074t2 93.3333e-18
Cw111 vdd__label2xn83 vss 1500e-18
Cw112 vdd vss__label3xt1 1500e-18
Cw113 vss__label3xt1 x1__a_402_682t0 300e-18
Cw114 vss x1 300e-18
Cw115 vss__label3xt1 x2 200e-18
Cw116 vss x2__a_702_1074n1 200e-18
Cw117 vss__label3xt1 x2__a_702_1074t2 200e-18
Cw118 x1 x2 166.667e-18
Cw119 x1__a_402_682t0 x2__a_702_1074n1 166.667e-18
Cw120 x1 x2__a_702_1074t2 166.667e-18
.ends sa_latch
