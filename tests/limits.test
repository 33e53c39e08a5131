# The reader of the specification's rows and the judge of one value.
source [file join [file dirname [info script]] common.tcl]

test limits-1.1 {reads the pair rows from the locked limits file} -body {
    set r [brs::limits::row signoff/pair.limits.toml gain]
    list [dict get $r min] [dict get $r figure] [dict exists $r max]
} -result {5.2 steer.gain 0}

test limits-1.2 {a value just past each limit fails, on the limit passes} -body {
    set r [brs::limits::row signoff/pair.limits.toml tail_current]
    list [expr {[brs::limits::miss $r 18.999] ne ""}] [brs::limits::miss $r 19] \
         [brs::limits::miss $r 21] [expr {[brs::limits::miss $r 21.001] ne ""}]
} -result {1 {} {} 1}

test limits-1.3 {a lone min: just below fails} -body {
    set r [brs::limits::row signoff/pair.limits.toml steer90]
    list [expr {[brs::limits::miss $r 159.99] ne ""}] [brs::limits::miss $r 160.01]
} -result {1 {}}

test limits-1.4 {a value that is no number fails} -body {
    brs::limits::miss [brs::limits::row signoff/pair.limits.toml gain] nan
} -match glob -result {*not a number*}

test limits-2.1 {a missing file fails} -body {
    brs::limits::specs tests/cases/no_such.limits.toml
} -returnCodes error -match glob -result {*cannot read*}

test limits-2.2 {a garbled line fails with its line number} -body {
    brs::limits::specs tests/cases/garbled.limits.toml
} -returnCodes error -match glob -result {*garbled.limits.toml:5*}

test limits-2.3 {a row that is not there fails} -body {
    brs::limits::row signoff/pair.limits.toml no_such_row
} -returnCodes error -match glob -result {*0 rows named*}

test limits-3.1 {the crossing corners are read as tables, with their keys} -body {
    set c [brs::limits::tables signoff/corners.crossings.toml corner]
    list [llength $c] [lmap k [lrange $c 0 0] {dict get $k name}] [dict get [lindex $c end] res] [dict get [lindex $c 2] temp]
} -result {14 tt_cold low -40}

test limits-3.2 {a table kind the file lacks gives no tables, and specs still gives only the rows} -body {
    list [brs::limits::tables signoff/pair.limits.toml nosuch] [llength [brs::limits::specs signoff/pair.limits.toml]] \
        [llength [brs::limits::tables signoff/pair.limits.toml corner]]
} -result {{} 7 3}

cleanupTests
