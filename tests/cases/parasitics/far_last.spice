* the same nets as far_first.spice, b written first
.subckt two a b
Cw0 a b 1e-15
Rw2 b b__label1xn1 800
Rw0 a a__label0xn1 1000
Rw1 a a__label0xn1 1000
.ends
