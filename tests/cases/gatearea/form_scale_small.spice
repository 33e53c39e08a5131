* Example 2 under a scale of 10 nm
.option scale=0.01u
.subckt drv dn gn dp gp vdd vss
XN dn gn vss vss sky130_fd_pr__nfet_01v8 W=192 L=15
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=610 L=15
.ends
