* Two subcircuits in one file
.subckt planted a b vdd vss
Xn a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
.ends
.subckt other a b
Xc a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
