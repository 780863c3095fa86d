v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* sa_precharge.sch    Column precharge and equalise stage
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Precharge and equalise, pre_b active low} -120 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP0
W="tcleval($w_restore)"
L="tcleval($l_restore)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l0 sig_type=std_logic lab=bl}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1
W="tcleval($w_restore)"
L="tcleval($l_restore)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l4 sig_type=std_logic lab=blb}
C {lab_pin.sym} 180 -200 0 0 {name=l5 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 220 -230 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MEQ
W="tcleval($w_equalise)"
L="tcleval($l_restore)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l8 sig_type=std_logic lab=blb}
C {lab_pin.sym} 380 -200 0 0 {name=l9 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 420 -230 0 1 {name=l10 sig_type=std_logic lab=bl}
C {lab_pin.sym} 420 -200 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {iopin.sym} -200 -300 0 1 {name=p0 lab=bl}
C {iopin.sym} -200 -260 0 1 {name=p1 lab=blb}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=pre_b}
C {iopin.sym} -200 -180 0 1 {name=p3 lab=vdd}
