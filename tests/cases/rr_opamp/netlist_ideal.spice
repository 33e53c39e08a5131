* A subcircuit with one kit device of each kind, then one ideal element of each letter and three faulty instances
.subckt planted a b vdd vss
Xn a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
Xp a b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1
Xc a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
R1 a b 1k
c2 a b 1p
L3 a b 1u
v4 a 0 1
I5 a 0 1u
e6 a 0 b 0 1
G7 a 0 b 0 1m
f8 a 0 v4 1
H9 a 0 v4 1k
b10 a 0 v = v(b)
Xr a b sky130_fd_pr__res_xhigh_po_0p35 L=1
Xshort a b sky130_fd_pr__nfet_01v8 W=1 L=1
+ nf=2
.ends
