* follower: the unity-gain follower from 0.1 to 1.7 V, 100 kOhm to 0.9 V and 20 pF
* The input node is in, because brs follower reads the columns v(in) and v(out).
* The input is a ramp of 1.6 V in 20 ms, not a dc sweep: with signoff's HSPICE
* compatibility ngspice solves each point of a dc sweep from scratch, which
* took 3 min a corner on the extracted netlist. The ramp lags the output by
* its slope over the loop's 2 pi ugf, about 13 uV at 1 MHz, and a step of
* 20 us moves the input 1.6 mV.
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0.1 20m 1.7)
Iref vdd ibias 1u
Rload out mid 100k
Vmid mid 0 0.9
Cload out 0 20p
Xdut in out out ibias vdd 0 rr_opamp
.control
tran 20u 20m 0 20u
set wr_singlescale
set wr_vecnames
wrdata follower.dat v(in) v(out)
.endc
.end
