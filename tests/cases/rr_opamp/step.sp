* step: the unity-gain follower stepped by 10 mV about input common mode vcm, 20 pF
* The step is centred on vcm, so that the loop runs where the loop bench reads it.
* The test's own .param line after this default sets vcm and step.
.param vcm=0.9 step=0.01
Vdd vdd 0 {vdd}
Vin inp 0 dc {vcm - step/2} pulse({vcm - step/2} {vcm + step/2} 100n 1n 1n 20u 40u)
Iref vdd ibias 1u
Cload out 0 20p
Xdut inp out out ibias vdd 0 rr_opamp
.control
tran 1n 6u 0 1n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(inp) v(out)
.endc
.end
