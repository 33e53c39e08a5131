* A capacitor with no value
.subckt two a b
Rw0 a a__label0xn1 10
Cw0 a b
.ends
