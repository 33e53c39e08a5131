* Instances with no subcircuit round them
Xn a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
