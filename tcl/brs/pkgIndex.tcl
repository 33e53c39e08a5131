package ifneeded brs 0.1 [list source [file join $dir brs.tcl]]
