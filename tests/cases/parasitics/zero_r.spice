* A wire of no resistance
.subckt two a b
Rw0 a a__label0xn1 0
Cw0 a b 1.2e-16
.ends
