* drv built of a subcircuit of its own
.subckt half d g s
XM d g s s sky130_fd_pr__nfet_01v8 W=1.92 L=0.15
.ends
.subckt drv dn gn dp gp vdd vss
XN dn gn vss half
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=6.1 L=0.15
.ends
