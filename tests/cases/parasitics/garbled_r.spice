* A resistance with a unit after its suffix
.subckt two a b
Rw0 a a__label0xn1 10kohm
Cw0 a b 1.2e-16
.ends
