# The reference points of "Steer the current": the reader of the seed's
# section "Examples" and the datasheet writer. Three ngspice runs.
source [file join [file dirname [info script]] common.tcl]
source blocks/pair/reference.tcl

test ref-1.1 {the seed's Examples 1 and 2 are read with their ngspice 42 figures} -body {
    set ex [ref::examples $ref::fixture]
    list [lindex [dict get $ex 1] 1] [lindex [dict get $ex 2] 1] \
         [regexp {XM1 d1 inp tail 0 sky130_fd_pr__nfet_01v8 W=10 L=1} [lindex [dict get $ex 1] 0]]
} -result {{itail_ua 19.56 gain 8.237 v90_mv 120.2} {itail_ua 19.31 gain 4.504 v90_mv 201.8} 1}

proc cut {from to} {
    set t [readfile $ref::fixture]
    set d [tmpdir reference]
    set fh [open $d/seed.txt w]; puts $fh [string map [list $from $to] $t]; close $fh
    return $d/seed.txt
}

test ref-1.2 {a fixture without Example 2 fails} -body {
    ref::examples [cut "Example 2" "Exemple deux"]
} -returnCodes error -match glob -result {*no Example 2*}

test ref-1.3 {an example whose gain line is garbled fails} -body {
    ref::examples [cut "Differential gain: 8.237" "Differential gain: eight"]
} -returnCodes error -match glob -result {*Example 1 has no figure for gain*}

test ref-1.4 {a missing fixture fails} -body {
    ref::examples tests/fixtures/no_such_seed.txt
} -returnCodes error -match glob -result {*cannot read*}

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
    set fresh "[ref::datasheet $ex $results [ref::corner_edges]][ref::prediction_section]\n"
    expr {$cut > 0 && $fresh eq [string range $committed 0 $cut-1]}
} -result 1

test ref-3.1 {sign-off values: a garbled line fails} -body {
    ref::values tests/cases/values_garbled.csv
} -returnCodes error -match glob -result {*cannot read*}

test ref-3.2 {sign-off values: a missing file fails} -body {
    ref::values build/no_such/values.csv
} -returnCodes error -match glob -result {*run the sign-off first*}

test ref-3.3 {a mean-and-three-sigma pair is judged on its lesser figure, in either order} -body {
    set a [ref::signoff_section {{steer90_mismatch w 180.8} {steer90_mismatch w 159.9}} {}]
    set b [ref::signoff_section {{steer90_mismatch w 159.9} {steer90_mismatch w 180.8}} {}]
    list [expr {$a eq $b}] [regexp {159.9 to 180.8 \(mean \u2213 3\u03c3\) \| \u2265 160 mV \| missed \(stretch\)} $a]
} -result {1 1}

test ref-3.4 {a figure just inside and just past a binding limit} -body {
    set t [ref::signoff_section {{gain tt 5.2} {steer90 tt 159.99}} {{gain tt 5.2}}]
    list [regexp {\| gain \| tt \| 5\.200 \| 5\.200 \| [^|]+\| met \|} $t] [regexp {\| steer90 \| tt \| \u2014 \| 160\.0 \| [^|]+\| missed \|} $t]
} -result {1 1}

cleanupTests
