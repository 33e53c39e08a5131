* Sizes in metres whose gate area is 1.5 um2, the budget
.subckt drv dn gn dp gp vdd vss
XN dn gn vss vss sky130_fd_pr__nfet_01v8 W=4e-6 L=0.15e-6
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=6u L=150n
.ends
