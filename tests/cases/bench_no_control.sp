* a bench with a circuit and no control block
V1 a 0 1
R1 a 0 1k
.end
