* Resistors alone, and a capacitor within one net
.subckt two a b
Rw0 a a__label0xn1 10
Cw0 a a__label0xn1 1.2e-16
.ends
