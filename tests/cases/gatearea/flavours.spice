* Other flavours of FET, one of them an M line
.subckt drv dn gn dp gp vdd vss
XN dn gn vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
MP dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
.ends
