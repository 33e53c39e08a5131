* A stand-in for rr_opamp whose loop gain is gm0 (1 + vcm) R1 / ((1 + s R1 C1)(1 + s R2 C2))
.subckt rr_opamp inp inn out ibias vdd vss
Bgm vss x I = {gm0} * (1 + V(inp)) * (V(inp) - V(inn))
R1 x vss {r1}
C1 x vss {c1}
Ebuffer z vss x vss 1
R2 z y {r2}
C2 y vss {c2}
Eout out vss y vss 1
Rbias ibias vss 1k
.ends
