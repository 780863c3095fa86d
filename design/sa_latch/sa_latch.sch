v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* sa_latch.sch    Latch sense amplifier schematic
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Input isolation} -800 -640 0 0 0.4 0.4 {}
T {Latch core and precharge} -200 -640 0 0 0.4 0.4 {}
T {Output inverters} 1040 -640 0 0 0.4 0.4 {}
T {Tail fingers} 40 20 0 0 0.4 0.4 {}
T {x1 and x2 reset} 2680 -640 0 0 0.4 0.4 {}
T {The tail is four separate equal devices instead of one nf=4 device,
so a quarter tail is still a legal device.} 40 50 0 0 0.3 0.3 {}
N -260 -560 -200 -560 {}
N -200 -560 -140 -560 {}
N -140 -560 0 -560 {}
N 0 -560 60 -560 {}
N 60 -560 200 -560 {}
N 200 -560 260 -560 {}
N 260 -560 440 -560 {}
N 440 -560 500 -560 {}
N 500 -560 640 -560 {}
N 640 -560 700 -560 {}
N 700 -560 840 -560 {}
N 840 -560 900 -560 {}
N 900 -560 1100 -560 {}
N 1100 -560 1160 -560 {}
N 1160 -560 1440 -560 {}
N 1440 -560 1500 -560 {}
N -260 -40 60 -40 {}
N 60 -40 120 -40 {}
N 120 -40 240 -40 {}
N 240 -40 300 -40 {}
N 300 -40 420 -40 {}
N 420 -40 480 -40 {}
N 480 -40 600 -40 {}
N 600 -40 660 -40 {}
N 660 -40 1100 -40 {}
N 1100 -40 1160 -40 {}
N 1160 -40 1440 -40 {}
N 1440 -40 1500 -40 {}
N 0 -560 0 -530 {}
N 0 -500 60 -500 {}
N 60 -500 60 -560 {}
N 200 -560 200 -530 {}
N 200 -500 260 -500 {}
N 260 -500 260 -560 {}
N 1100 -560 1100 -510 {}
N 1100 -480 1160 -480 {}
N 1160 -480 1160 -560 {}
N 1440 -560 1440 -510 {}
N 1440 -480 1500 -480 {}
N 1500 -480 1500 -560 {}
N 500 -560 500 -530 {}
N 500 -500 440 -500 {}
N 440 -500 440 -560 {}
N 700 -560 700 -530 {}
N 700 -500 640 -500 {}
N 640 -500 640 -560 {}
N 60 -90 60 -40 {}
N 60 -120 120 -120 {}
N 120 -120 120 -40 {}
N 240 -90 240 -40 {}
N 240 -120 300 -120 {}
N 300 -120 300 -40 {}
N 420 -90 420 -40 {}
N 420 -120 480 -120 {}
N 480 -120 480 -40 {}
N 600 -90 600 -40 {}
N 600 -120 660 -120 {}
N 660 -120 660 -40 {}
N 1100 -350 1100 -40 {}
N 1100 -380 1160 -380 {}
N 1160 -380 1160 -40 {}
N 1440 -350 1440 -40 {}
N 1440 -380 1500 -380 {}
N 1500 -380 1500 -40 {}
N 200 -470 200 -440 {}
N 200 -440 200 -410 {}
N 500 -470 500 -440 {}
N 500 -440 500 -410 {}
N 200 -350 200 -320 {}
N 200 -320 200 -290 {}
N 500 -350 500 -320 {}
N 500 -320 500 -290 {}
N 200 -230 200 -190 {}
N 500 -230 500 -190 {}
N 60 -190 200 -190 {}
N 200 -190 240 -190 {}
N 240 -190 420 -190 {}
N 420 -190 500 -190 {}
N 500 -190 600 -190 {}
N 60 -190 60 -150 {}
N 240 -190 240 -150 {}
N 420 -190 420 -150 {}
N 600 -190 600 -150 {}
N 200 -380 270 -380 {}
N 200 -260 270 -260 {}
N 500 -380 430 -380 {}
N 500 -260 430 -260 {}
N 0 -470 0 -440 {}
N 0 -440 100 -440 {}
N 100 -440 200 -440 {}
N 700 -470 700 -440 {}
N 700 -440 620 -440 {}
N 620 -440 500 -440 {}
N -40 -320 200 -320 {}
N 760 -320 500 -320 {}
N 1100 -450 1100 -430 {}
N 1100 -430 1100 -410 {}
N 1100 -430 1240 -430 {}
N 1060 -480 1060 -430 {}
N 1060 -430 1060 -380 {}
N 1000 -430 1060 -430 {}
N 1440 -450 1440 -430 {}
N 1440 -430 1440 -410 {}
N 1440 -430 1580 -430 {}
N 1400 -480 1400 -430 {}
N 1400 -430 1400 -380 {}
N 1340 -430 1400 -430 {}
N -760 -460 -690 -460 {}
N -630 -460 -560 -460 {}
N -560 -460 -460 -460 {}
N -660 -460 -660 -400 {}
N -760 -220 -690 -220 {}
N -630 -220 -560 -220 {}
N -560 -220 -460 -220 {}
N -660 -220 -660 -160 {}
N -760 -540 -660 -540 {}
N -660 -540 -660 -500 {}
C {ipin.sym} -760 -460 0 0 {name=p0 lab=bl}
C {ipin.sym} -760 -220 0 0 {name=p1 lab=blb}
C {ipin.sym} -760 -540 0 0 {name=p2 lab=sae}
C {opin.sym} 1240 -430 0 0 {name=p3 lab=dout}
C {opin.sym} 1580 -430 0 0 {name=p4 lab=doutb}
C {iopin.sym} -260 -560 0 1 {name=p5 lab=vdd}
C {iopin.sym} -260 -40 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 -500 0 0 {name=MP1
W="tcleval($w_latch_p)"
L="tcleval($l_latch_p)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -380 0 0 {name=ML1
W="tcleval($w_latch_n)"
L="tcleval($l_latch_n)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -260 0 0 {name=MI1
W="tcleval($w_input)"
L="tcleval($l_input)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -500 0 1 {name=MP2
W="tcleval($w_latch_p)"
L="tcleval($l_latch_p)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -380 0 1 {name=ML2
W="tcleval($w_latch_n)"
L="tcleval($l_latch_n)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -260 0 1 {name=MI2
W="tcleval($w_input)"
L="tcleval($l_input)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -500 0 0 {name=MR0
W="tcleval($w_precharge)"
L="tcleval($l_precharge)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -500 0 1 {name=MR1
W="tcleval($w_precharge)"
L="tcleval($l_precharge)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -120 0 0 {name=MT0
W="tcleval($w_tail)"
L="tcleval($l_tail)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 -120 0 0 {name=MT1
W="tcleval($w_tail)"
L="tcleval($l_tail)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MT2
W="tcleval($w_tail)"
L="tcleval($l_tail)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -120 0 0 {name=MT3
W="tcleval($w_tail)"
L="tcleval($l_tail)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -480 0 0 {name=MOP1
W="tcleval($w_out_p)"
L="tcleval($l_out)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -380 0 0 {name=MON1
W="tcleval($w_out_n)"
L="tcleval($l_out)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -480 0 0 {name=MOP2
W="tcleval($w_out_p)"
L="tcleval($l_out)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -380 0 0 {name=MON2
W="tcleval($w_out_n)"
L="tcleval($l_out)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -660 -480 3 1 {name=MPA1
W="tcleval($w_pass)"
L="tcleval($l_pass)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -660 -240 3 1 {name=MPA2
W="tcleval($w_pass)"
L="tcleval($l_pass)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=p29 sig_type=std_logic lab=sae}
C {lab_pin.sym} 200 -120 0 0 {name=p30 sig_type=std_logic lab=sae}
C {lab_pin.sym} 380 -120 0 0 {name=p31 sig_type=std_logic lab=sae}
C {lab_pin.sym} 560 -120 0 0 {name=p32 sig_type=std_logic lab=sae}
C {lab_pin.sym} 60 -190 0 0 {name=p33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 270 -380 0 1 {name=p34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -260 0 1 {name=p35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 -380 0 0 {name=p36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 -260 0 0 {name=p37 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 -440 0 0 {name=p38 sig_type=std_logic lab=q}
C {lab_wire.sym} 620 -440 0 0 {name=p39 sig_type=std_logic lab=qb}
C {lab_wire.sym} -40 -320 0 0 {name=p40 sig_type=std_logic lab=x1}
C {lab_wire.sym} 760 -320 0 0 {name=p41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 160 -500 0 0 {name=p42 sig_type=std_logic lab=qb}
C {lab_pin.sym} 160 -380 0 0 {name=p43 sig_type=std_logic lab=qb}
C {lab_pin.sym} 160 -260 0 0 {name=p44 sig_type=std_logic lab=g1}
C {lab_pin.sym} -40 -500 0 0 {name=p45 sig_type=std_logic lab=sae}
C {lab_pin.sym} 540 -500 0 1 {name=p47 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 -380 0 1 {name=p48 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 -260 0 1 {name=p49 sig_type=std_logic lab=g2}
C {lab_pin.sym} 740 -500 0 1 {name=p50 sig_type=std_logic lab=sae}
C {lab_pin.sym} 1000 -430 0 0 {name=p52 sig_type=std_logic lab=q}
C {lab_pin.sym} 1340 -430 0 0 {name=p53 sig_type=std_logic lab=qb}
C {lab_pin.sym} -460 -460 0 1 {name=p54 sig_type=std_logic lab=g1}
C {lab_pin.sym} -660 -400 3 0 {name=p55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 -220 0 1 {name=p57 sig_type=std_logic lab=g2}
C {lab_pin.sym} -660 -160 3 0 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 -260 1 0 {name=p60 sig_type=std_logic lab=sae}
T {Dummies at the ends of the matched strips} 1840 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -260 0 0 {name=MDI1
W="tcleval([expr $w_input / 4.0])"
L="tcleval($l_input)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1920 -290 0 1 {name=p100 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1880 -260 0 0 {name=p101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -230 0 1 {name=p102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -260 0 1 {name=p103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -260 0 0 {name=MDI2
W="tcleval([expr $w_input / 4.0])"
L="tcleval($l_input)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 -290 0 1 {name=p104 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 -260 0 0 {name=p105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -230 0 1 {name=p106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -260 0 1 {name=p107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -260 0 0 {name=MDI3
W="tcleval([expr $w_input / 4.0])"
L="tcleval($l_input)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2320 -290 0 1 {name=p124 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2280 -260 0 0 {name=p125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -230 0 1 {name=p126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -260 0 1 {name=p127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -260 0 0 {name=MDI4
W="tcleval([expr $w_input / 4.0])"
L="tcleval($l_input)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2520 -290 0 1 {name=p128 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2480 -260 0 0 {name=p129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -230 0 1 {name=p130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -260 0 1 {name=p131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -380 0 0 {name=MDL1
W="tcleval([expr $w_latch_n / 2.0])"
L="tcleval($l_latch_n)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1920 -410 0 1 {name=p108 sig_type=std_logic lab=q}
C {lab_pin.sym} 1880 -380 0 0 {name=p109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -350 0 1 {name=p110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -380 0 1 {name=p111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -380 0 0 {name=MDL2
W="tcleval([expr $w_latch_n / 2.0])"
L="tcleval($l_latch_n)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 -410 0 1 {name=p112 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2080 -380 0 0 {name=p113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -350 0 1 {name=p114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -380 0 1 {name=p115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -380 0 0 {name=MDL3
W="tcleval([expr $w_latch_n / 2.0])"
L="tcleval($l_latch_n)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2320 -410 0 1 {name=p132 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2280 -380 0 0 {name=p133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -350 0 1 {name=p134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -380 0 1 {name=p135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -380 0 0 {name=MDL4
W="tcleval([expr $w_latch_n / 2.0])"
L="tcleval($l_latch_n)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2520 -410 0 1 {name=p136 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2480 -380 0 0 {name=p137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -350 0 1 {name=p138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -380 0 1 {name=p139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -500 0 0 {name=MDP1
W="tcleval($w_latch_p)"
L="tcleval($l_latch_p)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1920 -470 0 1 {name=p116 sig_type=std_logic lab=q}
C {lab_pin.sym} 1880 -500 0 0 {name=p117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -530 0 1 {name=p118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -500 0 1 {name=p119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=MDP2
W="tcleval($w_latch_p)"
L="tcleval($l_latch_p)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=p120 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2080 -500 0 0 {name=p121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -530 0 1 {name=p122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -500 0 1 {name=p123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -500 0 0 {name=MX1
W="tcleval($w_precharge_x)"
L="tcleval($l_precharge_x)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2720 -470 0 1 {name=p140 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2680 -500 0 0 {name=p141 sig_type=std_logic lab=sae}
C {lab_pin.sym} 2720 -530 0 1 {name=p142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -500 0 1 {name=p143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -500 0 0 {name=MX2
W="tcleval($w_precharge_x)"
L="tcleval($l_precharge_x)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2920 -470 0 1 {name=p144 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2880 -500 0 0 {name=p145 sig_type=std_logic lab=sae}
C {lab_pin.sym} 2920 -530 0 1 {name=p146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -500 0 1 {name=p147 sig_type=std_logic lab=vdd}
