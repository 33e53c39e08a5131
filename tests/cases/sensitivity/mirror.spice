* A diode m1 and its mirror m2, for the sensitivity tests.
.subckt mirror in out vss
Xm1 in in vss vss sky130_fd_pr__nfet_01v8 W=5 L=1
Xm2 out in vss vss sky130_fd_pr__nfet_01v8 W=5 L=1
.ends
