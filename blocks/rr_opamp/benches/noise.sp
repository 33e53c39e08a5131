* noise: input-referred noise density at 1 kHz, unity-gain follower at 0.9 V, 20 pF
* .noise refers the output noise to Vin through the follower's own gain.
* ngspice's noise analysis refuses the KLU solver that signoff/rr_opamp.toml
* sets for the other benches, so this one takes Sparse back.
.option sparse
Vdd vdd 0 {vdd}
Vin inp 0 dc 0.9 ac 1
Iref vdd ibias 1u
Cload out 0 20p
Xdut inp out out ibias vdd 0 rr_opamp
.control
noise v(out) Vin lin 1 1k 1k
setplot noise1
let vn_1k_nv = inoise_spectrum * 1e9
print vn_1k_nv
.endc
.end
