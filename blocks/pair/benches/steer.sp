* steer: the bench of "Steer the current" (lesson E5.1.1), section "Full specification"
* 1.8 V, VCM 1.2 V, the differential input split half and half by two E
* sources, 0 V ammeters VA1 and VA2 above the 50 kOhm loads, 20 uA into an
* 8/1 NMOS diode on nb. Models and the cell come from the caller.
Vdd vdd 0 {vdd}
Vcm cm 0 1.2
Vid vid 0 0
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5
VA1 vdd l1 0
VA2 vdd l2 0
R1 l1 d1 50k
R2 l2 d2 50k
Iref vdd nb 20u
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1
Xdut inp inn d1 d2 nb 0 pair
.control
dc Vid -0.5 0.5 0.002
let itot = i(VA1) + i(VA2)
let vod = v(d2) - v(d1)
let slope = deriv(vod)
let frac1 = i(VA1) / itot
meas dc itail find itot when vid=0
meas dc gain find slope when vid=0
meas dc v90 when frac1=0.9
let itail_ua = itail * 1e6
let v90_mv = v90 * 1e3
print itail_ua v90_mv
.endc
.end
