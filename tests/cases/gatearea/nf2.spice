* Example 1 with the NMOS in two fingers of the same total width
.subckt drv dn gn dp gp vdd vss
XN dn gn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=2
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=2.85 L=0.15
.ends
