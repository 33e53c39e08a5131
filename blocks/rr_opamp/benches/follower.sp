* follower: the unity-gain follower from 0.1 to 1.7 V, 100 kOhm to 0.9 V and 20 pF
* The input node is in, because brs follower reads the columns v(in) and v(out).
Vdd vdd 0 {vdd}
Vin in 0 dc 0.9
Iref vdd ibias 1u
Rload out mid 100k
Vmid mid 0 0.9
Cload out 0 20p
Xdut in out out ibias vdd 0 rr_opamp
.control
dc Vin 0.1 1.7 0.005
set wr_singlescale
set wr_vecnames
wrdata follower.dat v(in) v(out)
.endc
.end
