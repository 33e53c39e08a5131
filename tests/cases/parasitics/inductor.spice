* An element that no extraction writes
.subckt two a b
Rw0 a a__label0xn1 10
Cw0 a b 1.2e-16
L0 a b 1n
.ends
