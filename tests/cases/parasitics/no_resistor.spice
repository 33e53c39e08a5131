* Extracted without resistance, as parasitics = "c" leaves it
.subckt two a b
X0 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a b 1.2e-16
.ends
