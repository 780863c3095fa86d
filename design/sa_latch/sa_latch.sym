v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* sa_latch.sym    Latch sense amplifier symbol
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist sa_latch"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 0 -80 0 {}
L 4 -120 40 -80 40 {}
L 4 80 -20 120 -20 {}
L 4 80 20 120 20 {}
L 4 0 -120 0 -80 {}
L 4 0 80 0 120 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=bl dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=blb dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=sae dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=dout dir=out}
B 5 117.5 17.5 122.5 22.5 {name=doutb dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {bl} -75 -46 0 0 0.2 0.2 {}
T {blb} -75 -6 0 0 0.2 0.2 {}
T {sae} -75 34 0 0 0.2 0.2 {}
T {dout} 75 -26 0 1 0.2 0.2 {}
T {doutb} 75 14 0 1 0.2 0.2 {}
T {vdd} 4 -76 0 0 0.2 0.2 {}
T {vss} 4 64 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -100 0 0 0.25 0.25 {}
