* A drv that holds a capacitor and no FET
.subckt drv dn gn dp gp vdd vss
C1 dn vss 1f
.ends
