# The Wf sweep of the pair, the second simulation of the engine's choice,
# and the sweep reader under it. One real sweep (about 10 s) on ngspice.
source [file join [file dirname [info script]] common.tcl]
source blocks/pair/choose_w.tcl

test choose-1.1 {the sweep's max-min agrees with the engine's Wf within one step; just outside the window is rejected} -body {
    set cands [sweep 1.20 2.20 0.01]
    set w [judge $cands]
    set wf [committed_wf]
    set below [format %.3f [expr {[dict get $w lo] - 0.01}]]
    set above [format %.3f [expr {[dict get $w hi] + 0.01}]]
    puts "choose: window [dict get $w lo] to [dict get $w hi] um, sweep max-min [dict get $w maxmin] um, engine $wf um"
    list [expr {abs([dict get $w maxmin] - $wf) <= 0.01 + 1e-9}] \
         [expr {$wf > [dict get $w lo] && $wf < [dict get $w hi]}] \
         [lindex [dict get $w fails $below] 0 0] [lindex [dict get $w fails $above] 0 0]
} -result {1 1 gain steer90}

set vals {1.0 1.1}
set good "sweep_wf = 1.0\nitail_ua = 19.4\ngain = 5.3\nv90_mv = 170\nsweep_wf = 1.1\nitail_ua = 19.4\ngain = 5.4\nv90_mv = 168\n"

test choose-2.1 {a well-formed sweep log is read pass by pass} -body {
    brs::spice::sweep_figures $good wf $vals {itail_ua gain v90_mv} test
} -result {{1.0 {itail_ua 19.4 gain 5.3 v90_mv 170}} {1.1 {itail_ua 19.4 gain 5.4 v90_mv 168}}}

test choose-2.2 {a pass that lost a figure fails} -body {
    brs::spice::sweep_figures [string map {"gain = 5.4\n" ""} $good] wf $vals {itail_ua gain v90_mv} test
} -returnCodes error -match glob -result {*'gain' printed 0 times*}

test choose-2.3 {a figure printed as nan fails} -body {
    brs::spice::sweep_figures [string map {"gain = 5.4" "gain = nan"} $good] wf $vals {itail_ua gain v90_mv} test
} -returnCodes error -match glob -result {*'gain' printed 0 times*}

test choose-2.4 {a pass at another value than asked fails} -body {
    brs::spice::sweep_figures [string map {"sweep_wf = 1.1" "sweep_wf = 1.0"} $good] wf $vals {itail_ua gain v90_mv} test
} -returnCodes error -match glob -result {*expected 1.1*}

test choose-2.5 {a log cut short fails} -body {
    brs::spice::sweep_figures [string range $good 0 [string first "sweep_wf = 1.1" $good]-1] wf $vals {itail_ua gain v90_mv} test
} -returnCodes error -match glob -result {*1 passes for 2 values*}

test choose-2.6 {an ngspice error line in the log fails} -body {
    brs::spice::check_log "gain = 5\nError: measure  v90  :  out of interval\n" test
} -returnCodes error -match glob -result {*Error: measure*}

test choose-3.1 {a missing bench fails} -body {
    brs::spice::sweep_deck t {} blocks/pair/benches/no_such.sp wf {1 2}
} -returnCodes error -match glob -result {*cannot read the bench*}

test choose-3.2 {a bench without a .control block fails} -body {
    brs::spice::bench_parts tests/cases/bench_no_control.sp
} -returnCodes error -match glob -result {*no .control block*}

cleanupTests
