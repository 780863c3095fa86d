v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* sa_colmux.sym    2:1 column mux symbol
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist sa_colmux"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=bl0 dir=inout}
B 5 -32.5 -142.5 -27.5 -137.5 {name=blb0 dir=inout}
B 5 27.5 -142.5 32.5 -137.5 {name=bl1 dir=inout}
B 5 87.5 -142.5 92.5 -137.5 {name=blb1 dir=inout}
B 5 -42.5 137.5 -37.5 142.5 {name=mbl dir=inout}
B 5 37.5 137.5 42.5 142.5 {name=mblb dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=sel0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=sel1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=sel_b0 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=sel_b1 dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=vdd dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=vss dir=inout}
L 4 -90 -140 -90 -120 {}
T {bl0} -90 -116 0 0 0.2 0.2 {hcenter=true}
L 4 -30 -140 -30 -120 {}
T {blb0} -30 -116 0 0 0.2 0.2 {hcenter=true}
L 4 30 -140 30 -120 {}
T {bl1} 30 -116 0 0 0.2 0.2 {hcenter=true}
L 4 90 -140 90 -120 {}
T {blb1} 90 -116 0 0 0.2 0.2 {hcenter=true}
L 4 -40 120 -40 140 {}
T {mbl} -40 100 0 0 0.2 0.2 {hcenter=true}
L 4 40 120 40 140 {}
T {mblb} 40 100 0 0 0.2 0.2 {hcenter=true}
L 4 -140 -60 -120 -60 {}
T {sel0} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {sel1} -115 -26 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {sel_b0} -115 14 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {sel_b1} -115 54 0 0 0.2 0.2 {}
L 4 120 -40 140 -40 {}
T {vdd} 115 -46 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
T {vss} 115 34 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -140 0 0 0.25 0.25 {}
