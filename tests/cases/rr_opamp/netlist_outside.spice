* A clean subcircuit, then an ideal element after its .ends
.subckt planted a b vdd vss
Xn a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
.ends
R1 a b 1k
