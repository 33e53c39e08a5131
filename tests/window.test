# The window of a swept size where every row holds, and its middle.
source [file join [file dirname [info script]] common.tcl]

set lim signoff/pair.limits.toml
set rows [list [list gain [brs::limits::row $lim gain]] [list v90_mv [brs::limits::row $lim steer90]]]
# gain rises and v90 falls with W, as in the real pair.
proc cand {w gain v90} { list $w [dict create gain $gain v90_mv $v90] }
set cands [list [cand 1.0 5.10 190] [cand 1.1 5.1999 185] [cand 1.2 5.2 180] \
               [cand 1.3 5.4 170] [cand 1.4 5.6 165] [cand 1.5 5.7 160] \
               [cand 1.6 5.8 159.999] [cand 1.7 5.9 150]]

test window-1.1 {sizes just outside each edge are rejected; the middle is chosen} -body {
    set w [brs::window::choose $cands $rows]
    list [dict get $w lo] [dict get $w hi] [dict get $w choice] \
         [dict exists $w fails 1.1] [dict exists $w fails 1.6]
} -result {1.2 1.5 1.3 1 1}

test window-1.2 {the same choice from the candidates in the other order} -body {
    set w [brs::window::choose [lreverse $cands] $rows]
    list [dict get $w lo] [dict get $w hi] [dict get $w choice]
} -result {1.2 1.5 1.3}

test window-1.3 {and from a shuffled order} -body {
    set w [brs::window::choose [lmap i {4 0 7 2 5 1 6 3} {lindex $cands $i}] $rows]
    dict get $w choice
} -result 1.3

test window-2.1 {a window reaching the sweep's edge fails} -body {
    brs::window::choose [lrange $cands 2 end] $rows
} -returnCodes error -match glob -result {*edge of the sweep*}

test window-2.2 {a window in two pieces fails} -body {
    brs::window::choose [lreplace $cands 3 3 [cand 1.3 5.4 150]] $rows
} -returnCodes error -match glob -result {*not one interval*}

test window-2.3 {no passing size fails} -body {
    brs::window::choose [lmap c $cands {cand [lindex $c 0] 5.0 150}] $rows
} -returnCodes error -match glob -result {*no swept size*}

test window-2.4 {a candidate without a figure fails} -body {
    brs::window::choose [lreplace $cands 0 0 [list 1.0 {gain 5.1}]] $rows
} -returnCodes error -match glob -result {*no figure 'v90_mv'*}

test window-2.5 {a size swept twice fails} -body {
    brs::window::choose [lappend cands [cand 1.3 5.4 170]] $rows
} -returnCodes error -match glob -result {*swept twice*}

cleanupTests
