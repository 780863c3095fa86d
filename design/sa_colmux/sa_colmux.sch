v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* sa_colmux.sch    2:1 column mux of transmission gates
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Transmission gates, column 0 on sel0 and sel_b0, column 1 on sel1 and sel_b1} -120 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN0A
W="tcleval($w_mux_n)"
L="tcleval($l_mux)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l0 sig_type=std_logic lab=mbl}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=bl0}
C {lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN1A
W="tcleval($w_mux_n)"
L="tcleval($l_mux)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l4 sig_type=std_logic lab=mbl}
C {lab_pin.sym} 180 -200 0 0 {name=l5 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 220 -170 0 1 {name=l6 sig_type=std_logic lab=bl1}
C {lab_pin.sym} 220 -200 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN0B
W="tcleval($w_mux_n)"
L="tcleval($l_mux)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l8 sig_type=std_logic lab=mblb}
C {lab_pin.sym} 380 -200 0 0 {name=l9 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 420 -170 0 1 {name=l10 sig_type=std_logic lab=blb0}
C {lab_pin.sym} 420 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN1B
W="tcleval($w_mux_n)"
L="tcleval($l_mux)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l12 sig_type=std_logic lab=mblb}
C {lab_pin.sym} 580 -200 0 0 {name=l13 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 620 -170 0 1 {name=l14 sig_type=std_logic lab=blb1}
C {lab_pin.sym} 620 -200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MP0A
W="tcleval($w_mux_p)"
L="tcleval($l_mux)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l16 sig_type=std_logic lab=mbl}
C {lab_pin.sym} -20 -420 0 0 {name=l17 sig_type=std_logic lab=sel_b0}
C {lab_pin.sym} 20 -450 0 1 {name=l18 sig_type=std_logic lab=bl0}
C {lab_pin.sym} 20 -420 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=MP1A
W="tcleval($w_mux_p)"
L="tcleval($l_mux)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=l20 sig_type=std_logic lab=mbl}
C {lab_pin.sym} 180 -420 0 0 {name=l21 sig_type=std_logic lab=sel_b1}
C {lab_pin.sym} 220 -450 0 1 {name=l22 sig_type=std_logic lab=bl1}
C {lab_pin.sym} 220 -420 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MP0B
W="tcleval($w_mux_p)"
L="tcleval($l_mux)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=l24 sig_type=std_logic lab=mblb}
C {lab_pin.sym} 380 -420 0 0 {name=l25 sig_type=std_logic lab=sel_b0}
C {lab_pin.sym} 420 -450 0 1 {name=l26 sig_type=std_logic lab=blb0}
C {lab_pin.sym} 420 -420 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=MP1B
W="tcleval($w_mux_p)"
L="tcleval($l_mux)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -390 0 1 {name=l28 sig_type=std_logic lab=mblb}
C {lab_pin.sym} 580 -420 0 0 {name=l29 sig_type=std_logic lab=sel_b1}
C {lab_pin.sym} 620 -450 0 1 {name=l30 sig_type=std_logic lab=blb1}
C {lab_pin.sym} 620 -420 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 -600 0 1 {name=p0 lab=bl0}
C {iopin.sym} -300 -560 0 1 {name=p1 lab=blb0}
C {iopin.sym} -300 -520 0 1 {name=p2 lab=bl1}
C {iopin.sym} -300 -480 0 1 {name=p3 lab=blb1}
C {iopin.sym} -300 -440 0 1 {name=p4 lab=mbl}
C {iopin.sym} -300 -400 0 1 {name=p5 lab=mblb}
C {ipin.sym} -300 -360 0 0 {name=p6 lab=sel0}
C {ipin.sym} -300 -320 0 0 {name=p7 lab=sel1}
C {ipin.sym} -300 -280 0 0 {name=p8 lab=sel_b0}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=sel_b1}
C {iopin.sym} -300 -200 0 1 {name=p10 lab=vdd}
C {iopin.sym} -300 -160 0 1 {name=p11 lab=vss}
