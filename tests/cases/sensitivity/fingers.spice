* Fingers, a diode, a neighbour whose name starts alike, and a gateless line.
.subckt cell a b c vss
Xm1_1 b a vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
Xm1_2 b a vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
Xm10 c a vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
Xdiode c c vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
Xgateless c vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
.ends
