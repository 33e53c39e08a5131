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

# The switch's mirror ratio of rr_opamp: the ugf falls and the gain margin
# rises as the ratio falls.
set lim signoff/rr_opamp.limits.toml
set loop [list [list ugf_mhz [brs::limits::row $lim ugf]] [list gm_db [brs::limits::row $lim gain_margin]]]
proc ratio {r ugf gm} { list $r [dict create ugf_mhz $ugf gm_db $gm] }
set ratios [list [ratio 0.70 0.9999 12.6] [ratio 0.75 1.02 12.0] [ratio 0.80 1.06 11.6] \
                [ratio 0.85 1.10 10.9] [ratio 0.90 1.16 10.3] [ratio 0.95 1.21 9.9999]]

test window-3.1 {the ratio with the greater lesser margin is chosen, the gain margin's being the lesser} -body {
    set w [brs::window::best $ratios $loop]
    list [dict get $w lo] [dict get $w hi] [dict get $w choice] [format %.3f [dict get $w margin]]
} -result {0.75 0.90 0.85 0.090}

test window-3.2 {with the margins' order swapped the ugf's is the lesser, and the choice moves} -body {
    set swapped [list [ratio 0.70 0.9999 12.6] [ratio 0.75 1.02 12.0] [ratio 0.80 1.14 11.6] \
                     [ratio 0.85 1.10 11.4] [ratio 0.90 1.16 10.3] [ratio 0.95 1.21 9.9999]]
    set w [brs::window::best $swapped $loop]
    list [dict get $w choice] [format %.3f [dict get $w margin]]
} -result {0.80 0.140}

test window-3.3 {the same choice from the candidates and the rows in the other order} -body {
    set w [brs::window::best [lreverse $ratios] [lreverse $loop]]
    list [dict get $w choice] [format %.3f [dict get $w margin]]
} -result {0.85 0.090}

test window-3.4 {an empty window fails} -body {
    brs::window::best [lmap c $ratios {ratio [lindex $c 0] 0.98 [dict get [lindex $c 1] gm_db]}] $loop
} -returnCodes error -match glob -result {*no swept size*}

test window-3.5 {a window touching the sweep's edge fails} -body {
    brs::window::best [lrange $ratios 1 end] $loop
} -returnCodes error -match glob -result {*edge of the sweep*}

test window-3.6 {a garbled figure fails} -body {
    brs::window::best [lreplace $ratios 2 2 [ratio 0.80 1.06 n/a]] $loop
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
