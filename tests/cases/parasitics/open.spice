* A piece of d on a device that no resistor joins to d
.subckt one d s
X0 d__label0xt1 s s s sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 d__label0xt0 s s s sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 d d__label0xt0 25
Cw0 d s 1e-16
.ends
