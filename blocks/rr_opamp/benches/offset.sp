* offset: the unity-gain follower's v(out) - v(in) at input common mode vcm
* signoff writes its own .param vcm after this default, and the later one wins.
.param vcm=0.9
Vdd vdd 0 {vdd}
Vin inp 0 dc {vcm}
Iref vdd ibias 1u
Xdut inp out out ibias vdd 0 rr_opamp
.control
op
let vos_mv = 1000 * (v(out) - v(inp))
print vos_mv
.endc
.end
