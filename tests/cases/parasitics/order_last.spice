* The net of more capacitance and the net of more resistance come last
.subckt two a b
Cw0 a 0 1e-15
Cw1 b 0 2e-15
Rw0 a a__label0xn1 10
Rw1 b b__label1xn1 20
.ends
