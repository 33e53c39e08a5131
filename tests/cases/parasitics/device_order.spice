* A node after a device's parameters
.subckt two a b
X0 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15 a
Rw0 a a__label0xn1 10
Cw0 a b 1.2e-16
.ends
