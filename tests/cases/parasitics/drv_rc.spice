* drv as signoff extract writes it with parasitics = "rc" in its [[cell]]
* drv, extracted by Magic
.subckt drv dn gn dp gp vdd vss
X0 vdd__label4xt1 gp__label3xt0 dp__label2xt0 vdd__label4xt0 sky130_fd_pr__pfet_01v8 ad=1.7632 pd=12.74 as=1.7632 ps=12.74 w=6.08 l=0.15
X1 dn__label0xt0 gn__label1xt0 vss__label5xt1 vss__label5xt0 sky130_fd_pr__nfet_01v8 ad=0.5133 pd=4.12 as=0.5133 ps=4.12 w=1.77 l=0.15
Rw0 gn gn__label1xt0 509.887
Rw1 dn__label0xn7 dn__label0xt0 541.388
Rw2 dn__label0xn18 dn__label0xn7 1.25101
Rw3 dn__label0xn18 dn__label0xt0 87.1489
Rw4 dn dn__label0xn7 1.80432
Rw5 dn__label0xn10 dn__label0xn7 38.3826
Rw6 dn__label0xn10 dn__label0xn18 7.55573
Rw7 dn__label0xn10 dn__label0xt0 136.292
Rw8 dp__label2xn17 dp__label2xn85 286.999
Rw9 dp__label2xn17 dp__label2xt0 447.27
Rw10 dp__label2xn17 dp__label2xn33 1.34401
Rw11 dp__label2xn17 dp__label2xn61 708.336
Rw12 dp__label2xn33 dp__label2xn61 259.928
Rw13 dp__label2xn33 dp__label2xt0 386.953
Rw14 dp__label2xn33 dp__label2xn85 536.405
Rw15 dp dp__label2xn17 0.318208
Rw16 dp__label2xn61 dp__label2xt0 9083.99
Rw17 dp__label2xn61 dp__label2xn85 209670
Rw18 dp__label2xn85 dp__label2xt0 5076.58
Rw19 gp gp__label3xt0 1216.84
Rw20 vdd__label4xn53 vdd__label4xt1 1519.35
Rw21 vdd__label4xn53 vdd__label4xt0 407.688
Rw22 vdd vdd__label4xn179 169.791
Rw23 vdd vdd__label4xt1 224.006
Rw24 vdd vdd__label4xt0 141.778
Rw25 vdd vdd__label4xn209 98.1116
Rw26 vdd vdd__label4xn53 0.282374
Rw27 vdd vdd__label4xn152 523.523
Rw28 vdd__label4xn152 vdd__label4xn53 95.8159
Rw29 vdd__label4xn152 vdd__label4xn179 18091.7
Rw30 vdd__label4xn152 vdd__label4xt1 1.62639e+06
Rw31 vdd__label4xn152 vdd__label4xn209 35157.5
Rw32 vdd__label4xn152 vdd__label4xt0 31598.3
Rw33 vdd__label4xn179 vdd__label4xt0 129.437
Rw34 vdd__label4xn179 vdd__label4xt1 976986
Rw35 vdd__label4xn179 vdd__label4xn209 27719.7
Rw36 vdd__label4xn179 vdd__label4xn53 259.125
Rw37 vdd__label4xn209 vdd__label4xt0 16047
Rw38 vdd__label4xn209 vdd__label4xt1 311932
Rw39 vdd__label4xn209 vdd__label4xn53 472.157
Rw40 vdd__label4xt0 vdd__label4xt1 668729
Rw41 vss vss__label5xt1 49.7552
Rw42 vss vss__label5xt0 344.636
Rw43 vss__label5xt0 vss__label5xt1 30768.5
Cw0 dn__label0xn10 dp__label2xn17 4.89e-17
Cw1 dn__label0xn10 gn__label1xt0 1.455e-17
Cw2 dn__label0xn10 vdd__label4xn152 1.1825e-17
Cw3 dn__label0xn10 vss 2.99843e-16
Cw4 dn__label0xn18 dp__label2xn33 4.89e-17
Cw5 dn__label0xn18 gn__label1xt0 1.455e-17
Cw6 dn__label0xn18 vdd__label4xn179 1.1825e-17
Cw7 dn__label0xn18 vss 2.99843e-16
Cw8 dn__label0xn7 dp__label2xn61 4.89e-17
Cw9 dn__label0xn7 dp__label2xn85 4.89e-17
Cw10 dn__label0xn7 gn__label1xt0 2.91e-17
Cw11 dn__label0xn7 vdd__label4xn209 1.1825e-17
Cw12 dn__label0xn7 vdd__label4xn53 1.1825e-17
Cw13 dn__label0xn7 vss 5.99685e-16
Cw14 dp__label2xn17 gp__label3xt0 3.0605e-17
Cw15 dp__label2xn17 vdd__label4xn152 5.8425e-16
Cw16 dp__label2xn17 vss 6.29075e-17
Cw17 dp__label2xn33 gp__label3xt0 3.0605e-17
Cw18 dp__label2xn33 vdd__label4xn179 5.8425e-16
Cw19 dp__label2xn33 vss 6.29075e-17
Cw20 dp__label2xn61 gp__label3xt0 3.0605e-17
Cw21 dp__label2xn61 vdd__label4xn209 5.8425e-16
Cw22 dp__label2xn61 vss 6.29075e-17
Cw23 dp__label2xn85 gp__label3xt0 3.0605e-17
Cw24 dp__label2xn85 vdd__label4xn53 5.8425e-16
Cw25 dp__label2xn85 vss 6.29075e-17
Cw26 gn__label1xt0 gp__label3xt0 2.279e-17
Cw27 gn__label1xt0 vdd__label4xn152 2.815e-18
Cw28 gn__label1xt0 vdd__label4xn179 2.815e-18
Cw29 gn__label1xt0 vdd__label4xn209 2.815e-18
Cw30 gn__label1xt0 vdd__label4xn53 2.815e-18
Cw31 gn__label1xt0 vss 3.7018e-16
Cw32 gp__label3xt0 vdd__label4xn152 9.63325e-17
Cw33 gp__label3xt0 vdd__label4xn179 9.63325e-17
Cw34 gp__label3xt0 vdd__label4xn209 9.63325e-17
Cw35 gp__label3xt0 vdd__label4xn53 9.63325e-17
Cw36 gp__label3xt0 vss 7.345e-17
Cw37 vdd__label4xn152 vss 1.01991e-15
Cw38 vdd__label4xn179 vss 1.01991e-15
Cw39 vdd__label4xn209 vss 1.01991e-15
Cw40 vdd__label4xn53 vss 1.01991e-15
.ends drv
