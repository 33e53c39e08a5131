# rr_opamp's tail ratio: reading the loop runs over the ratio.
source [file join [file dirname [info script]] common.tcl]
source blocks/rr_opamp/tail.tcl

set last "Not a sign-off. Schematic of rr_opamp; runs in build/signoff/rr_opamp.sim.loop/spec"
proc printed {args} {
    set lines {}
    foreach {v gm} $args {
        set c sf
        regexp {^(\w+):(.*)$} $v -> c v
        lappend lines "loop $c temp=-40.0 vcm=$v: gain_db=90.1, ugf_mhz=2.1, pm_deg=60.3, gm_db=$gm"
    }
    join [concat $lines [list "row gain_margin, met on the schematic: ..." $::last]] \n
}
set vcms {1.4 1.5 1.6 1.7}

test tail-1.1 {the least over the common modes, the lower first} -body {
    tail::least [printed 1.4 9.9 1.5 10.2 1.6 10.4 1.7 10.3] 1 gm_db sf -40 $vcms
} -result {9.9 sf 1.4}

test tail-1.2 {the least over the common modes, the lower last} -body {
    tail::least [printed 1.4 10.4 1.5 10.2 1.6 10.3 1.7 9.9] 0 gm_db sf -40 $vcms
} -result {9.9 sf 1.7}

test tail-1.9 {the least over two corners, in either corner} -body {
    set a [printed sf:1.4 10.4 sf:1.7 10.1 ff:1.4 9.8 ff:1.7 10.3]
    set b [printed sf:1.4 9.8 sf:1.7 10.1 ff:1.4 10.4 ff:1.7 10.3]
    list [tail::least $a 0 gm_db {sf ff} -40 {1.4 1.7}] [tail::least $b 0 gm_db {sf ff} -40 {1.4 1.7}]
} -result {{9.8 ff 1.4} {9.8 sf 1.4}}

test tail-1.10 {a corner not run fails} -body {
    tail::least [printed sf:1.4 10.4 sf:1.7 10.1] 0 gm_db {sf ff} -40 {1.4 1.7}
} -returnCodes error -result {no gm_db at ff, -40 C, VCM 1.4 V}

test tail-1.3 {a common mode not run fails} -body {
    tail::least [printed 1.4 10.4 1.5 10.2 1.7 9.9] 0 gm_db sf -40 $vcms
} -returnCodes error -result {no gm_db at sf, -40 C, VCM 1.6 V}

test tail-1.4 {a garbled figure fails} -body {
    tail::least [printed 1.4 10.4 1.5 nan 1.6 10.3 1.7 9.9] 0 gm_db sf -40 $vcms
} -returnCodes error -result {gm_db at sf, VCM 1.5 is 'nan'}

test tail-1.5 {a run that did not finish fails} -body {
    tail::least [printed 1.4 10.4 1.5 10.2 1.6 10.3 1.7 9.9] 2 gm_db sf -40 $vcms
} -returnCodes error -match glob -result {signoff sim ended with '2'*}

test tail-1.6 {output cut short of signoff sim's last line fails} -body {
    tail::least [join [lrange [split [printed 1.4 10.4 1.5 10.2 1.6 10.3 1.7 9.9] \n] 0 end-1] \n] 0 gm_db sf -40 $vcms
} -returnCodes error -match glob -result {the output does not end with signoff sim's last line*}

test tail-1.7 {a point at another corner fails} -body {
    tail::least [string map {"loop sf temp=-40.0 vcm=1.7" "loop ss temp=125.0 vcm=1.7"} [printed 1.4 10.4 1.5 10.2 1.6 10.3 1.7 9.9]] 0 gm_db sf -40 $vcms
} -returnCodes error -result {a point at ss, 125.0 C was not asked for}

test tail-1.8 {an empty output fails} -body {
    tail::least "" 0 gm_db sf -40 $vcms
} -returnCodes error -match glob -result {the output does not end*}

test tail-2.1 {the rows are the specification's ugf and gain_margin} -body {
    lmap r [tail::rows] {list [lindex $r 0] [dict get [lindex $r 1] name] [dict get [lindex $r 1] min]}
} -result {{ugf_mhz ugf 1} {gm_db gain_margin 10}}

test tail-3.1 {the ratios of a grid, its ends included} -body {
    tail::grid 0.9:1.0:0.025
} -result {0.9 0.925 0.95 0.975 1}

test tail-3.2 {a grid running backwards or garbled fails} -body {
    list [catch {tail::grid 1.0:0.9:0.025} a] $a [catch {tail::grid 0.9-1.0} b] $b
} -result {1 {--ratios wants FROM:TO:STEP, not '1.0:0.9:0.025'} 1 {--ratios wants FROM:TO:STEP, not '0.9-1.0'}}

test tail-3.3 {the committed ratio lies on the default grid} -body {
    set i [interp create]
    $i eval [list source blocks/rr_opamp/currents.tcl]
    set r [$i eval {set ntail_ratio}]
    interp delete $i
    expr {[lsearch -real $tail::ratios $r] >= 0}
} -result 1

cleanupTests
