* Two cells, where an extraction holds one
.subckt two a b
Rw0 a a__label0xn1 10
Cw0 a b 1.2e-16
.ends
.subckt three a b c
Cw0 a c 1.2e-16
.ends
