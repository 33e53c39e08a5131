# The reference points of "Steer the current": the pair's examples and its
# datasheet. The shared writer's cases are in datasheet.test.
source [file join [file dirname [info script]] common.tcl]
source blocks/pair/reference.tcl

test ref-1.1 {the seed's Examples 1 and 2 are read with their ngspice 42 figures} -body {
    set ex [ref::examples $ref::fixture]
    list [lindex [dict get $ex 1] 1] [lindex [dict get $ex 2] 1] \
         [regexp {XM1 d1 inp tail 0 sky130_fd_pr__nfet_01v8 W=10 L=1} [lindex [dict get $ex 1] 0]]
} -result {{itail_ua 19.56 gain 8.237 v90_mv 120.2} {itail_ua 19.31 gain 4.504 v90_mv 201.8} 1}

test ref-1.5 {a design outside the seed's contract fails} -body {
    ref::run bad ".subckt pair inp inn d1 d2 nb vss\n.ends"
} -returnCodes error -match glob -result {*not in the seed's contract*}

set ex [ref::examples $ref::fixture]
set results {}
dict for {n v} $ex { dict set results ex$n [ref::run example$n [lindex $v 0]] }
dict set results chosen [ref::run chosen [ref::grader_design]]

test ref-2.1 {ngspice 45 gives the seed's ngspice 42 figures within 0.1 % (a second simulator build)} -body {
    set bad {}
    foreach n {1 2} {
        set seed [lindex [dict get $ex $n] 1]
        dict for {k v} $seed {
            set got [dict get $results ex$n $k]
            if {abs($got - $v) / $v > 0.001} { lappend bad "Example $n $k: $got against $v" }
        }
    }
    set bad
} -result {}

test ref-2.2 {the committed datasheet is what the writer makes now, up to its sign-off figures} -body {
    set committed [readfile blocks/pair/datasheet.md]
    set cut [string first "## Sign-off figures" $committed]
    set fresh [ref::body $ex $results [ref::corner_edges]]
    expr {$cut > 0 && $fresh eq [string range $committed 0 $cut-1]}
} -result 1

cleanupTests
