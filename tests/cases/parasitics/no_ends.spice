* A .subckt with no .ends
.subckt two a b
Rw0 a a__label0xn1 10
Cw0 a b 1.2e-16
