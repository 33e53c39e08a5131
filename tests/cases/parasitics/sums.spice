* Five nets for sums by hand (tests/parasitics.test): out in three pieces, bias in two, tail with no piece of its own name, in and vss whole
.subckt amp in out bias vss
X0 out__label1xt0 in tail__a_5_5t0 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=1 l=0.15
X1 bias__label2xt0 bias__label2xt0 tail__a_5_5t1 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=1 l=0.15
Rw0 out out__label1xn1 100
Rw1 out__label1xn1 out__label1xt0 200
Rw2 out__label1xn1 out__label1xt0 200
Rw3 bias bias__label2xt0 1k
Rw4 tail__a_5_5n1 tail__a_5_5t0 30
Rw5 tail__a_5_5n1 tail__a_5_5t1 20
Cw0 out__label1xn1 vss 2e-15
Cw1 out__label1xt0 vss 1.5e-15
Cw2 out bias__label2xt0 0.5f
Cw3 out__label1xn1 out__label1xt0 9e-15
Cw4 in bias 3e-16
Cw5 in 0 1e-16
Cw6 tail__a_5_5n1 vss 2.5e-16
.ends amp
.end
