* A width of zero
.subckt drv dn gn dp gp vdd vss
XN dn gn vss vss sky130_fd_pr__nfet_01v8 W=0 L=0.15
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=6.1 L=0.15
.ends
