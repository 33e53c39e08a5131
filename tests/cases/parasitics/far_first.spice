* a has the greater sum (2000 ohms) and b the greater resistance to its far piece (800 against 500)
.subckt two a b
Cw0 a b 1e-15
Rw0 a a__label0xn1 1000
Rw1 a a__label0xn1 1000
Rw2 b b__label1xn1 800
.ends
