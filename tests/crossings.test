# The crossings runner (doc/runs/crossings.tcl): reading signoff sim's print,
# judging rows, the working test and the summary. No simulation.
source [file join [file dirname [info script]] common.tcl]
source doc/runs/crossings.tcl
cd $::root

# One case: want is ok (any result), error, or the exact result.
set n 0
proc expect {what script want} {
    set name crossings-[incr ::n]
    switch -- $want {
        ok    { test $name $what -body [list uplevel #0 $script] -match glob -result * }
        error { test $name $what -body [list uplevel #0 $script] -returnCodes error -match glob -result * }
        default { test $name $what -body [list uplevel #0 $script] -result $want }
    }
}

set good "steer tt_cold: itail=1.9853e-05, gain=6.6171, v90=0.14540, itail_ua=19.853, v90_mv=145.40
row tail_current, met: 19.85301 uA (at least 19, at most 21) at tt_cold
row gain, met: 6.617100 V/V (at least 5.2) at tt_cold
row steer90, missed: 145.4000 mV (at least 160) at tt_cold
row tail_current_corners, met: 19.85301 uA (at least 19, at most 21) at tt_cold
row gain_corners, met: 6.617100 V/V (at least 5.2) at tt_cold
row steer90_corners, missed: 145.4000 mV (at least 160) at tt_cold
Not a sign-off. Extracted netlists; runs in build/x/spec"
lassign [crossings::judged [crossings::rows pair] steer] judged left
expect "parse good, status 1" {crossings::parse steer tt_cold 1 $good} ok
expect "parse good, status 0" {crossings::parse steer tt_cold 0 $good} ok
expect "status 2" {crossings::parse steer tt_cold 2 $good} error
expect "a run that ended in an error" {crossings::parse steer tt_cold "error: child killed" $good} error
expect "no final line" {crossings::parse steer tt_cold 1 [join [lrange [split $good \n] 0 end-1] \n]} error
expect "schematic netlists" {crossings::parse steer tt_cold 1 [string map {Extracted Schematic} $good]} error
expect "other corner's figure line" {crossings::parse steer tt_hot 1 $good} error
expect "figures line twice" {crossings::parse steer tt_cold 1 "[lindex [split $good \n] 0]\n$good"} error
expect "garbled figures" {crossings::parse steer tt_cold 1 [string map {{itail=1.9853e-05, } {layout of pair: there is no file, }} $good]} error
expect "nan figure" {crossings::parse steer tt_cold 1 [string map {gain=6.6171 gain=nan} $good]} error
expect "empty figure" {crossings::parse steer tt_cold 1 [string map {gain=6.6171 gain=} $good]} error
expect "figure twice" {crossings::parse steer tt_cold 1 [string map {v90=0.14540 gain=6.6171} $good]} error
expect "garbled row line" {crossings::parse steer tt_cold 1 [string map {{row gain, met:} {row gain met}} $good]} error
set run [crossings::parse steer tt_cold 1 $good]
expect "judge good" {crossings::judge $judged $run tt_cold} ok
expect "judge verdicts" {lmap {k v} [crossings::judge $judged $run tt_cold] {lindex $v 1}} {met met missed met met missed}
proc judged_at {fig v word row} {
    global good judged
    set t [string map [list "row $row, met: 19.85301" "row $row, $word: $v" "itail_ua=19.853" "itail_ua=$v"] $good]
    if {$row eq "tail_current"} { set t [string map [list "row tail_current_corners, met: 19.85301" "row tail_current_corners, $word: $v"] $t] }
    lindex [dict get [crossings::judge $judged [crossings::parse steer tt_cold 1 $t] tt_cold] $row] 1
}
expect "tail 18.99 missed" {judged_at itail_ua 18.99 missed tail_current} missed
expect "tail 19 met" {judged_at itail_ua 19 met tail_current} met
expect "tail 21 met" {judged_at itail_ua 21 met tail_current} met
expect "tail 21.01 missed" {judged_at itail_ua 21.01 missed tail_current} missed
expect "signoff says met, limits missed" {judged_at itail_ua 18.99 met tail_current} error
expect "signoff says missed, limits met" {judged_at itail_ua 20 missed tail_current} error
expect "not measured row" {crossings::judge $judged [crossings::parse steer tt_cold 1 [string map {{row gain, met: 6.617100 V/V (at least 5.2) at tt_cold} {row gain, not measured: 1 of 1 runs gave no value: at tt_cold, x}} $good]] tt_cold} error
expect "row line missing" {crossings::judge $judged [crossings::parse steer tt_cold 1 [string map {{row gain, met: 6.617100 V/V (at least 5.2) at tt_cold} {}} $good]] tt_cold} error
expect "figure missing" {crossings::judge $judged [crossings::parse steer tt_cold 1 [string map {{, v90_mv=145.40} {}} $good]] tt_cold} error
expect "values disagree" {crossings::judge $judged [crossings::parse steer tt_cold 1 [string map {gain=6.6171 gain=6.7171} $good]] tt_cold} error
expect "row at another corner" {crossings::judge $judged [crossings::parse steer tt_cold 1 [string map {{(at least 5.2) at tt_cold} {(at least 5.2) at tt_hot}} $good]] tt_cold} error
set r1 {name a figure steer.x min 19 max 22}
set r2 {name b figure steer.x min 20 max 21}
expect "least, order 1" {crossings::least [list $r1 $r2] x} 20
expect "least, order 2" {crossings::least [list $r2 $r1] x} 20
expect "greatest, order 1" {crossings::greatest [list $r1 $r2] x} 21
expect "greatest, order 2" {crossings::greatest [list $r2 $r1] x} 21
expect "no min" {crossings::least [list {name a figure steer.x max 3}] x} error
proc alive_at {i g v} {
    global judged
    set vals {}
    foreach r $judged {
        set fig [lindex [split [dict get $r figure] .] 1]
        dict set vals [dict get $r name] [list [dict get [dict create itail_ua $i gain $g v90_mv $v] $fig] met]
    }
    crossings::alive pair $judged $vals
}
expect "tail 9.5 collapses" {alive_at 9.5 6 170} {{the tail collapses}}
expect "tail 9.51 works" {alive_at 9.51 6 170} {}
expect "tail 41.99 works" {alive_at 41.99 6 170} {}
expect "tail 42 absurd" {alive_at 42 6 170} {{the tail carries an absurd current}}
expect "gain 1 fails" {alive_at 20 1 170} {{the pair no longer amplifies}}
expect "gain 1.01 works" {alive_at 20 1.01 170} {}
expect "v90 500 works" {alive_at 20 6 500} {}
expect "v90 500.1 fails" {alive_at 20 6 500.1} {{the pair no longer steers inside the bench's sweep}}
expect "v90 0 fails" {alive_at 20 6 0} {{the pair no longer steers inside the bench's sweep}}
expect "one temp cold" {crossings::one_temp {tt_cold ss_cold sf_cold fs_cold}} -40
expect "one temp hot" {crossings::one_temp {tt_hot ff_hot sf_hot fs_hot}} 125
expect "one temp, one missing" {crossings::one_temp {tt_cold ss_cold sf_cold}} {}
expect "one temp, mixed" {crossings::one_temp {tt_cold ff_hot sf_cold fs_cold}} {}
# The deck that signoff wrote at ss_cold in a run of the crossings.
set crossings::runs [tmpdir crossings_runs]
file mkdir $crossings::runs/pair-crossings.ss_cold/spec/steer/ss_cold
file copy tests/fixtures/crossings_ss_cold_run.sp $crossings::runs/pair-crossings.ss_cold/spec/steer/ss_cold/run.sp
expect "deck right" {crossings::check_deck pair steer ss_cold ss -40} ok
expect "deck wrong temp" {crossings::check_deck pair steer ss_cold ss 125} error
expect "deck wrong process" {crossings::check_deck pair steer ss_cold ff -40} error
expect "deck missing" {crossings::check_deck pair steer nokit ss -40} error
expect "unknown block" {crossings::block nokit nokit} error
expect "rows of a missing spec" {crossings::rows nokit} error
expect "bench no row uses" {crossings::judged [crossings::rows pair] nokit} error
lassign [crossings::judged [crossings::rows drv] drive] djudged dleft
proc dalive {n p} {
    global djudged
    set vals {}
    foreach r $djudged {
        set fig [lindex [split [dict get $r figure] .] 1]
        dict set vals [dict get $r name] [list [dict get [dict create in_ua $n ip_ua $p] $fig] met]
    }
    crossings::alive drv $djudged $vals
}
expect "drv both conduct" {dalive 300 300} {}
expect "drv nmos 28.5 off" {dalive 28.5 300} {{the NMOS no longer conducts}}
expect "drv pmos 28.5 off" {dalive 300 28.5} {{the PMOS no longer conducts}}
expect "drv pmos 28.6 on" {dalive 300 28.6} {}
expect "drv nmos 630 absurd" {dalive 630 300} {{the NMOS carries an absurd current}}
expect "drv nmos 629.9" {dalive 629.9 300} {}
expect "drv left" {set dleft} {{gate_area {comes from the bench gatearea, which is not run here}}}


# The summary of a run where every row is met, and of one with misses and a
# collapse at two crossings.
proc results {missed {dead {}}} {
    global judged
    set out {}
    foreach c [crossings::names] {
        set v {}
        foreach r $judged {
            set name [dict get $r name]
            dict set v $name [list 20 [expr {[lsearch -exact [dict get $missed $c] $name] >= 0 ? "missed" : "met"}]]
        }
        dict set out $c [dict create values $v fails [expr {[dict exists $dead $c] ? [dict get $dead $c] : {}}]]
    }
    return $out
}
set none {}; foreach c [crossings::names] { dict set none $c {} }
expect "summary, every row met" {string match "Every row is met at every crossing. The block still works at every crossing*" [crossings::summary pair $judged [results $none]]} 1
set some $none; dict set some ss_cold {gain}; dict set some ff_hot {gain steer90_corners}
expect "summary, a collapse at two crossings" {string match "*The block stops working at ss_cold, where the tail collapses and the pair no longer amplifies, and at ff_hot, where the tail collapses.*" [crossings::summary pair $judged [results $some {ss_cold {{the tail collapses} {the pair no longer amplifies}} ff_hot {{the tail collapses}}}]]} 1

cleanupTests
