* The lines of a cell without its .subckt
Rw0 a a__label0xn1 10
Cw0 a b 1e-16
.end
