* mirror: 20 uA into the diode, the mirror into an ideal 30 k load
Vdd vdd 0 {vdd}
Iref vdd in 20u
Rload vdd out 30k
Xdut in out 0 mirror
.control
op
print v(out)
.endc
.end
