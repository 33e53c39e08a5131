* psrr: the unity-gain follower at 0.9 V, 20 pF, with a ripple on the 1.8 V supply at 10 kHz
Vdd vdd 0 dc {vdd} ac 1
Vin inp 0 dc 0.9
Iref vdd ibias 1u
Cload out 0 20p
Xdut inp out out ibias vdd 0 rr_opamp
.control
ac lin 1 10k 10k
let psrr_10k_db = -db(v(out) / v(vdd))
print psrr_10k_db
.endc
.end
