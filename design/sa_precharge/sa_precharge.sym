v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* sa_precharge.sym    Column precharge stage symbol
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist sa_precharge"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -40 -120 -40 -80 {}
L 4 40 -120 40 -80 {}
L 4 -120 0 -80 0 {}
L 4 80 -40 120 -40 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=bl dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=blb dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=pre_b dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=vdd dir=inout}
T {bl} -36 -76 0 0 0.2 0.2 {}
T {blb} 36 -76 0 1 0.2 0.2 {}
T {pre_b} -75 -6 0 0 0.2 0.2 {}
T {vdd} 75 -46 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -100 0 0 0.25 0.25 {}
