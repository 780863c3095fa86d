* inputs_wiring_plain.spice    A schematic netlist with no parasitics
* ----------------------------------------------------------------------
.subckt inv in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inv
