* Magic's own names of the pieces of a net, BASE.nN and BASE.tN
.subckt flat label0x label1x
X0 label0x.t0 label1x.t0 label1x label1x sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 label0x label0x.n0 40
R1 label0x.n0 label0x.t0 60
R2 label1x label1x.t0 10
C0 label0x.n0 label1x 0.3f
C1 label0x.t0 label1x.t0 0.2f
C2 label0x label0x.n0 5f
.ends
