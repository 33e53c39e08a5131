* A capacitance with two decimal points
.subckt two a b
Rw0 a a__label0xn1 10
Cw0 a b 1.2e-1.6
.ends
