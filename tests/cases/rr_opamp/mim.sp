* mim: one capacitor of the kit alone, top plate on 1 V of ac, its current read at 1 MHz
* The test adds the capacitor as Xcap top 0 at its W and L. A voltage drives
* it, not a current, because a current into the plate alone leaves it no DC path.
Vac top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c_pf = -imag(i(Vac)) / (2 * pi * 1e6) * 1e12
print c_pf
.endc
.end
