* drive: the bench of the push-pull stage sizing exercise, section "Full specification"
* One op: 1.2 V on gn and dn, and vdd at 1.8 V with 0.6 V on gp and dp.
* in_ua is the current into dn, ip_ua the current out of dp.
Vdd vdd 0 {vdd}
Vgn gn 0 1.2
Vdn dn 0 1.2
Vgp gp 0 0.6
Vdp dp 0 0.6
Xdut dn gn dp gp vdd 0 drv
.control
op
let in_ua = -i(Vdn) * 1e6
let ip_ua = i(Vdp) * 1e6
print in_ua ip_ua
.endc
.end
