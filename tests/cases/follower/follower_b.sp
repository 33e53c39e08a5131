* A follower whose error is 2 mV - 5 mV (v(in) - 0.5)^2, in the follower bench's data lines
Vin in 0 dc 0.9
Bf out 0 V = v(in) + 0.002 - 0.005 * (v(in) - 0.5) * (v(in) - 0.5)
Rl out mid 100k
Vmid mid 0 0.9
Cl out 0 20p
.control
dc Vin 0.1 1.7 0.005
set wr_singlescale
set wr_vecnames
wrdata follower.dat v(in) v(out)
.endc
.end
