# The reference points of the push-pull stage sizing exercise: drv's
# examples and its datasheet. Four ngspice runs and the prediction's op.
source [file join [file dirname [info script]] common.tcl]
source blocks/drv/reference.tcl

proc cut {from to} {
    set t [readfile $ref::fixture]
    set d [tmpdir datasheet_drv]
    set fh [open $d/seed.txt w]; fconfigure $fh -encoding utf-8; puts $fh [string map [list $from $to] $t]; close $fh
    return $d/seed.txt
}

test drvref-1.1 {the seed's three examples are read with their ngspice 42 figures} -body {
    set ex [ref::examples $ref::fixture]
    list {*}[lmap n {1 2 3} {lindex [dict get $ex $n] 1}] \
         [regexp {(?n)^XN dn gn 0 0 sky130_fd_pr__nfet_01v8 W=6.67 L=1$} [lindex [dict get $ex 3] 0]]
} -result {{in_ua 155.9 ip_ua 140.2 area_um2 0.5775} {in_ua 328.7 ip_ua 300.8 area_um2 1.203} {in_ua 292.5 ip_ua 300.8 area_um2 7.585} 1}

test drvref-1.2 {a fixture without Example 3 fails} -body {
    ref::examples [cut "Example 3" "Exemple trois"]
} -returnCodes error -match glob -result {*no Example 3*}

test drvref-1.3 {an example whose PMOS current is garbled fails} -body {
    ref::examples [cut "PMOS current: 140.2 \u00b5A" "PMOS current: 140,2 \u00b5A"]
} -returnCodes error -match glob -result {*Example 1 has no figure for ip_ua*}

test drvref-1.4 {an example whose gate area has an unknown prefix fails} -body {
    ref::examples [cut "577.5 m\u00b5m\u00b2" "577.5 M\u00b5m\u00b2"]
} -returnCodes error -match glob -result {*Example 1 prints area_um2 with the unknown prefix 'M'*}

test drvref-1.5 {a design outside the seed's contract fails, six ports or five in another order} -body {
    list [catch {ref::run bad ".subckt drv dn gn dp gp vdd vss\n.ends"} a] [string match {*not in the seed's contract*} $a] \
         [catch {ref::run bad ".subckt drv gn dn dp gp vdd\n.ends"} b] [string match {*not in the seed's contract*} $b]
} -result {1 1 1 1}

test drvref-1.6 {sizes.tcl without a device's Wf from the tables fails} -body {
    set blk [brs::block::load blocks/drv]
    dict unset blk devices P wf_tables
    ref::datasheet {} {} $blk
} -returnCodes error -match glob -result {*no wf_tables for P*}

set ex [ref::examples $ref::fixture]
set results [ref::results $ex]

test drvref-2.1 {ngspice 45 gives the seed's ngspice 42 figures within 0.5 % (a second simulator build)} -body {
    set bad {}
    foreach n {1 2 3} {
        dict for {k v} [lindex [dict get $ex $n] 1] {
            set got [dict get $results ex$n $k]
            if {abs($got - $v) / $v > 0.005} { lappend bad "Example $n $k: $got against $v" }
        }
    }
    set bad
} -result {}

test drvref-2.2 {the sentence on the examples fails once a run no longer shows it, just past each edge} -body {
    set out {}
    foreach {n k v} {1 in_ua 285 1 ip_ua 285 2 in_ua 315 3 in_ua 284.99 3 in_ua 315.01 3 area_um2 1.5} {
        set r $results
        dict set r ex$n $k $v
        lappend out [catch {ref::lesson $r}]
    }
    lappend out [catch {ref::lesson $results}]
} -result {1 1 1 1 1 1 0}

test drvref-2.3 {the committed datasheet is what the writer makes now, up to its sign-off figures} -body {
    set committed [readfile blocks/drv/datasheet.md]
    set cut [string first "## Sign-off figures" $committed]
    expr {$cut > 0 && [ref::body $ex $results] eq [string range $committed 0 $cut-1]}
} -result 1

cleanupTests
