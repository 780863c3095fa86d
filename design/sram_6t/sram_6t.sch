v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* sram_6t.sch    6T bit cell schematic
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled inverters} -40 -520 0 0 0.4 0.4 {}
T {Pass gates} -440 -200 0 0 0.4 0.4 {}
N 20 -370 20 -300 {}
N 20 -300 20 -230 {}
N 280 -370 280 -300 {}
N 280 -300 280 -230 {}
N -20 -400 -20 -350 {}
N -20 -350 -20 -200 {}
N 320 -400 320 -250 {}
N 320 -250 320 -200 {}
N 20 -300 120 -300 {}
N 120 -300 120 -250 {}
N 120 -250 320 -250 {}
N 280 -300 180 -300 {}
N 180 -300 180 -350 {}
N 180 -350 -20 -350 {}
N 20 -430 20 -460 {}
N 20 -460 280 -460 {}
N 280 -460 280 -430 {}
N 20 -170 20 -140 {}
N 20 -140 280 -140 {}
N 280 -140 280 -170 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPU1
W="tcleval($w_pull_up)"
L="tcleval($l_pull_up)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MPD1
W="tcleval($w_pull_down)"
L="tcleval($l_pull_down)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 1 {name=MPU2
W="tcleval($w_pull_up)"
L="tcleval($l_pull_up)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 1 {name=MPD2
W="tcleval($w_pull_down)"
L="tcleval($l_pull_down)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MPG1
W="tcleval($w_pass_gate)"
L="tcleval($l_pass_gate)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 1 {name=MPG2
W="tcleval($w_pass_gate)"
L="tcleval($l_pass_gate)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -400 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -400 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -130 0 1 {name=l5 sig_type=std_logic lab=bl}
C {lab_pin.sym} -320 -100 0 0 {name=l6 sig_type=std_logic lab=wl}
C {lab_pin.sym} -280 -70 0 1 {name=l7 sig_type=std_logic lab=q}
C {lab_pin.sym} -280 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -130 0 0 {name=l9 sig_type=std_logic lab=blb}
C {lab_pin.sym} 620 -100 0 1 {name=l10 sig_type=std_logic lab=wl}
C {lab_pin.sym} 580 -70 0 0 {name=l11 sig_type=std_logic lab=qb}
C {lab_pin.sym} 580 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {iopin.sym} -520 -420 0 1 {name=p0 lab=bl}
C {iopin.sym} -520 -380 0 1 {name=p1 lab=blb}
C {ipin.sym} -520 -340 0 0 {name=p2 lab=wl}
C {iopin.sym} -520 -300 0 1 {name=p3 lab=vdd}
C {iopin.sym} -520 -260 0 1 {name=p4 lab=vss}
C {lab_wire.sym} 120 -300 0 0 {name=l20 sig_type=std_logic lab=q}
C {lab_wire.sym} 180 -350 0 0 {name=l21 sig_type=std_logic lab=qb}
C {lab_wire.sym} 20 -460 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 20 -140 0 0 {name=l23 sig_type=std_logic lab=vss}
