* A subcircuit that is not closed
.subckt planted a b vdd vss
Xn a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
