* macro: a unity-gain follower of ideal stages, loop gain a0 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), stepped by 10 mV
* The test's own .param line after this default sets the poles.
.param a0=1e4 f1=100 f2=1.5e6 f3=1e9 step=0.01
Vin inp 0 dc 0 pulse(0 {step} 100n 1n 1n 20u 40u)
G1 0 n1 inp out 1m
R1 n1 0 {a0 * 1k}
C1 n1 0 {1 / (6.283185307179586 * f1 * a0 * 1k)}
E2 m2 0 n1 0 1
R2 m2 n2 1k
C2 n2 0 {1 / (6.283185307179586 * f2 * 1k)}
E3 m3 0 n2 0 1
R3 m3 out 1k
C3 out 0 {1 / (6.283185307179586 * f3 * 1k)}
.control
tran 1n 6u 0 1n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(inp) v(out)
.endc
.end
