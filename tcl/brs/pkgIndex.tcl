package ifneeded brs 0.1 [join [lmap f {brs.tcl loop.tcl follower.tcl} {list source [file join $dir $f]}] \;]
