* quiescent: the unity-gain follower at 0.9 V, 20 pF, no resistive load
* Vdd feeds the block and the 1 uA reference, so iq_ua counts both.
* The prediction check sets the input with alter Vin dc, so keep Vin as it is.
Vdd vdd 0 {vdd}
Vin inp 0 dc 0.9
Iref vdd ibias 1u
Cload out 0 20p
Xdut inp out out ibias vdd 0 rr_opamp
.control
op
let iq_ua = -i(Vdd) * 1e6
print iq_ua
let out_mv = (v(out) - v(inp)) * 1e3
print out_mv
.endc
.end
