* loop: the loop gain of the unity-gain follower at input common mode vcm, 20 pF
* The 1 GH inductor closes the loop at DC and opens it from a few uHz up.
* inn is driven through 1 mF, not the usual 1 F, which made ngspice's ac
* solution noise in 25 of the stand-in's 255 runs.
* signoff writes its own .param vcm after this default, and the later one wins.
* 100 points a decade read the ugf, pm and gain margin as 400 did, within
* 0.01 % and 0.01 dB or degree (doc/runs/loop_resolution.tcl), at a quarter
* of the time on the extracted netlist.
.param vcm=0.9
Vdd vdd 0 {vdd}
Vin inp 0 dc {vcm}
Iref vdd ibias 1u
Cload out 0 20p
Lbreak out inn 1G
Cdrive drive inn 1m
Vac drive 0 dc 0 ac 1
Xdut inp inn out ibias vdd 0 rr_opamp
.control
ac dec 100 1 1e9
let lr = real(-v(out)/v(inn))
let li = imag(-v(out)/v(inn))
set wr_singlescale
set wr_vecnames
wrdata loop.dat lr li
.endc
.end
