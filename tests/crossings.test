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

# rr_opamp, on its schematic: the runs as signoff sim printed them at ss_cold.
set qgood "quiescent ss_cold temp=-40.0: iq_ua=10.495
quiescent_out ss_cold temp=-40.0: iq_ua=10.495, out_mv=-0.047879
row iq, met on the schematic: 10.49541 uA (at most 15) at ss_cold temp=-40.0
Not a sign-off. Schematic of rr_opamp; runs in build/x/spec"
set lgood "loop ss_cold temp=-40.0 vcm=0.9: gain_db=87.667, ugf_mhz=1.2286, pm_deg=74.049, gm_db=13.194
row gain, met on the schematic: 87.66734 dB (at least 75) at ss_cold temp=-40.0 vcm=0.9
row ugf, met on the schematic: 1.228567 MHz (at least 1) at ss_cold temp=-40.0 vcm=0.9
row pm, met on the schematic: 74.04946 deg (at least 55) at ss_cold temp=-40.0 vcm=0.9
row ugf_range, met on the schematic: 1.228567 MHz (at least 1) at ss_cold temp=-40.0 vcm=0.9
row pm_range, met on the schematic: 74.04946 deg (at least 55) at ss_cold temp=-40.0 vcm=0.9
row gain_margin, met on the schematic: 13.19446 dB (at least 10) at ss_cold temp=-40.0 vcm=0.9
Not a sign-off. Schematic of rr_opamp; runs in build/x/spec"
set lunread "loop ss_cold temp=-40.0 vcm=1.7: the post of bench loop exited with 1: brs: loop: cannot read loop.dat; see build/x/post.log
Not a sign-off. Schematic of rr_opamp; runs in build/x/spec"
set at09 {temp -40 vcm 0.9}
lassign [crossings::judged [crossings::rows rr_opamp] {quiescent loop} rr_opamp] rjudged rleft
set plan [crossings::plan rr_opamp $rjudged $rleft]
expect "rr plan, quiescent rows" {lmap r [dict get $plan op] {dict get $r name}} iq
expect "rr plan, loop rows" {lmap r [dict get $plan loop] {dict get $r name}} {gain ugf pm gain_margin}
expect "rr plan, gain at 0.9 only" {dict get $plan at gain} 0.9
expect "rr plan, gain_margin at three" {dict get $plan at gain_margin} {0.1 0.9 1.7}
expect "rr plan, gain_margin holds at 17" {llength [dict get $plan some gain_margin]} 17
expect "rr plan, left" {lmap l [dict get $plan left] {lindex $l 0}} {follower_error offset_sigma gm_variation noise_1k psrr_10k slew area ugf_range pm_range}
expect "rr area left for the layout" {lindex [dict get $plan left] 6 1} {comes from the layout of rr_opamp, which is not built yet}
expect "rr repeats" {crossings::repeats rr_opamp} {ss_cold ss ff_hot ff}
expect "corners of a missing block" {crossings::signoff_corners nokit} error
expect "at, one value" {crossings::at_values {name a at {{temp = [-40, 125], vcm = 0.9}}} vcm} 0.9
expect "at, a list" {crossings::at_values {name a at {{vcm = [0.1, 0.9], temp = 27}}} vcm} {0.1 0.9}
expect "at, no such key" {crossings::at_values {name a at {{temp = 27}}} vcm} {}
expect "at, garbled" {crossings::at_values {name a at {{temp = [-40, 27}}} vcm} error
expect "at, not a table" {crossings::at_values {name a at {temp = 27}} vcm} error
expect "at, not a number" {crossings::at_values {name a at {{vcm = "x"}}} vcm} error
expect "rr parse quiescent" {dict get [crossings::parse quiescent ss_cold 0 $qgood {temp -40} schematic] figures} {iq_ua 10.495}
expect "rr parse quiescent_out" {dict get [crossings::parse quiescent_out ss_cold 0 $qgood {temp -40} schematic] figures} {iq_ua 10.495 out_mv -0.047879}
expect "rr parse loop" {dict get [crossings::parse loop ss_cold 0 $lgood $at09 schematic] figures} {gain_db 87.667 ugf_mhz 1.2286 pm_deg 74.049 gm_db 13.194}
expect "rr parse, extracted view" {crossings::parse loop ss_cold 0 $lgood $at09} error
expect "rr parse, schematic view of an extracted run" {crossings::parse steer tt_cold 1 $good {} schematic} error
expect "rr parse, other temperature" {crossings::parse loop ss_cold 0 $lgood {temp 27 vcm 0.9} schematic} error
expect "rr parse, other common mode" {crossings::parse loop ss_cold 0 $lgood {temp -40 vcm 0.1} schematic} error
expect "rr parse, no common mode printed" {crossings::parse loop ss_cold 0 [string map {{ vcm=0.9:} {:}} $lgood] $at09 schematic} error
expect "rr parse, no common mode asked" {crossings::parse loop ss_cold 0 $lgood {temp -40} schematic} error
expect "rr parse, garbled figures" {crossings::parse loop ss_cold 0 [string map {{gain_db=87.667, } {gain_db=87.667 }} $lgood] $at09 schematic} error
expect "rr parse, garbled row line" {crossings::parse loop ss_cold 0 [string map {{row ugf, met on} {row ugf met on}} $lgood] $at09 schematic} error
expect "rr parse, a post that failed" {dict get [crossings::parse loop ss_cold 1 $lunread {temp -40 vcm 1.7} schematic] unread} {brs: loop: cannot read loop.dat; see build/x/post.log}
expect "rr parse, another bench's post" {crossings::parse loop ss_cold 1 [string map {{bench loop} {bench follower}} $lunread] {temp -40 vcm 1.7} schematic} error
set lrun [crossings::parse loop ss_cold 0 $lgood $at09 schematic]
expect "rr judge verdicts" {lmap {k v} [crossings::judge [dict get $plan loop] $lrun ss_cold schematic] {lindex $v 1}} {met met met met}
expect "rr judge, extracted words" {crossings::judge [dict get $plan loop] $lrun ss_cold} error
expect "rr judge, missing figure" {crossings::judge [dict get $plan loop] [crossings::parse loop ss_cold 0 [string map {{, ugf_mhz=1.2286} {}} $lgood] $at09 schematic] ss_cold schematic} error
expect "rr judge, row at another point" {crossings::judge [dict get $plan loop] [crossings::parse loop ss_cold 0 [string map {{at ss_cold temp=-40.0 vcm=0.9
row ugf} {at ss_cold temp=-40.0 vcm=0.1
row ugf}} $lgood] $at09 schematic] ss_cold schematic} error
expect "rr judge, a row over more points" {crossings::judge [dict get $plan loop] [crossings::parse loop ss_cold 0 [string map {{(at least 1) at ss_cold temp=-40.0 vcm=0.9
row pm,} {(at least 1) at ss_cold temp=-40.0 vcm=0.9; 3 values from 1.2 to 1.4
row pm,}} $lgood] $at09 schematic] ss_cold schematic} error
proc rjudge {fig shown row value word} {
    global lgood plan at09
    set t [string map [list "$fig=[dict get {gain_db 87.667 gm_db 13.194} $fig]" "$fig=$shown" \
        "row $row, met on the schematic: [dict get {gain 87.66734 gain_margin 13.19446} $row]" "row $row, $word on the schematic: $value"] $lgood]
    lindex [dict get [crossings::judge [dict get $plan loop] [crossings::parse loop ss_cold 0 $t $at09 schematic] ss_cold schematic] $row] 1
}
expect "gain 74.99 missed" {rjudge gain_db 74.99 gain 74.99 missed} missed
expect "gain 75 met" {rjudge gain_db 75 gain 75 met} met
expect "gain 74.99 said met" {rjudge gain_db 74.99 gain 74.99 met} error
expect "gain margin 9.99 missed" {rjudge gm_db 9.99 gain_margin 9.99 missed} missed
expect "gain margin 10 met" {rjudge gm_db 10 gain_margin 10 met} met
proc qjudge {iq word} {
    global qgood plan
    set t [string map [list "iq_ua=10.495" "iq_ua=$iq" "met on the schematic: 10.49541" "$word on the schematic: $iq"] $qgood]
    lindex [dict get [crossings::judge [dict get $plan op] [crossings::parse quiescent ss_cold 0 $t {temp -40} schematic] ss_cold schematic] iq] 1
}
expect "iq 15 met" {qjudge 15 met} met
expect "iq 15.01 missed" {qjudge 15.01 missed} missed

# One crossing from planted runs and decks.
set crossings::runs [tmpdir crossings_rr_runs]
proc plant_deck {tag bench header {vcm ""}} {
    set d $crossings::runs/rr_opamp-crossings.ss_cold.$tag/spec/$bench/ss_cold_point
    file mkdir $d
    set text "$header\n.param vdd=1.8\n"
    if {$vcm ne ""} { append text ".param vcm=0.9\nVin inp 0 dc {vcm}\n.param vcm=$vcm\n" }
    set fh [open $d/run.sp w]; puts -nonewline $fh $text; close $fh
}
set rrhead "* run at ss, 1.8 V, -40 C, res high, cap high"
plant_deck quiescent quiescent $rrhead
plant_deck quiescent quiescent_out $rrhead
foreach v {0.1 0.9 1.7} { plant_deck loop_$v loop $rrhead $v }
proc rr_runs {{q ""} {l17 ""}} {
    global qgood lgood
    if {$q eq ""} { set q $qgood }
    set runs [dict create quiescent [list 0 $q]]
    foreach v {0.1 0.9 1.7} { dict set runs loop $v [list 0 [string map [list vcm=0.9 vcm=$v] $lgood]] }
    if {$l17 ne ""} { dict set runs loop 1.7 $l17 }
    return $runs
}
proc rr_crossing {args} { global plan; crossings::crossing rr_opamp $plan ss_cold ss -40 high [rr_runs {*}$args] }
expect "crossing works" {dict get [rr_crossing] fails} {}
expect "crossing iq" {dict get [rr_crossing] op} {iq {10.49541 met}}
expect "crossing gain at 0.9 only" {lmap v {0.1 0.9 1.7} {dict exists [dict get [rr_crossing] loop $v values] gain}} {0 1 0}
proc out_at {mv} { global qgood; dict get [rr_crossing [string map [list out_mv=-0.047879 out_mv=$mv] $qgood]] fails }
expect "out 10 mV works" {out_at 10} {}
expect "out -10 mV works" {out_at -10} {}
expect "out 10.01 mV fails" {out_at 10.01} {{v(out) lies 10.01 mV from v(inp) in the quiescent bench}}
expect "out -10.01 mV fails" {out_at -10.01} "{v(out) lies \u221210.01 mV from v(inp) in the quiescent bench}"
expect "out_mv missing" {rr_crossing [string map {{, out_mv=-0.047879} {}} $qgood]} error
expect "quiescent_out another circuit" {rr_crossing [string map {{quiescent_out ss_cold temp=-40.0: iq_ua=10.495} {quiescent_out ss_cold temp=-40.0: iq_ua=10.6}} $qgood]} error
expect "quiescent_out missing" {rr_crossing [join [lsearch -all -inline -not -glob [split $qgood \n] quiescent_out*] \n]} error
expect "loop unread" {dict get [rr_crossing "" [list 1 $lunread]] fails} {{the loop reader could not read the loop at 1.7 V (brs: loop: cannot read loop.dat; see build/x/post.log)}}
expect "loop unread, rows not measured" {dict get [rr_crossing "" [list 1 $lunread]] loop 1.7 values} {ugf {{} {not measured}} pm {{} {not measured}} gain_margin {{} {not measured}}}
expect "loop run that crashed" {rr_crossing "" [list 2 $lunread]} error
plant_deck loop_1.7 loop $rrhead 0.9
expect "deck at another common mode" {rr_crossing} error
plant_deck loop_1.7 loop "* run at ss, 1.8 V, -40 C, res low, cap low" 1.7
expect "deck at another cap end" {rr_crossing} error
plant_deck loop_1.7 loop $rrhead 1.7
file delete -force $crossings::runs/rr_opamp-crossings.ss_cold.quiescent/spec/quiescent_out
expect "deck missing" {rr_crossing} error

# The quiescent bench with out_mv.
set d [tmpdir crossings_out_deck]
crossings::out_deck blocks/rr_opamp/benches/quiescent.sp $d/out.sp
set outdeck [split [string trim [readfile $d/out.sp]] \n]
expect "out deck, generated" {string match "* Generated by doc/runs/crossings.tcl*" [lindex $outdeck 0]} 1
expect "out deck, prints after iq_ua" {lrange $outdeck [lsearch $outdeck "print iq_ua"] end} {{print iq_ua} {let out_mv = 1000 * (v(out) - v(inp))} {print out_mv} .endc .end}
set fh [open $d/bench.sp w]; puts $fh "* a bench\nop\nlet iq_ua = 1\n.end"; close $fh
expect "out deck, no print" {crossings::out_deck $d/bench.sp $d/x.sp} error
set fh [open $d/bench.sp w]; puts $fh "* a bench\nop\nprint iq_ua\nprint iq_ua\n.end"; close $fh
expect "out deck, two prints" {crossings::out_deck $d/bench.sp $d/x.sp} error
expect "out deck, no bench" {crossings::out_deck $d/nokit.sp $d/x.sp} error

# Least and greatest, in both orders and with ties.
expect "range, order 1" {crossings::range_words x u {{2 a} {1 b}}} {x runs from 1.000 u at b to 2.000 u at a}
expect "range, order 2" {crossings::range_words x u {{1 b} {2 a}}} {x runs from 1.000 u at b to 2.000 u at a}
expect "range, ties" {crossings::range_words x u {{2 a} {1 b} {1 c} {2 d}}} {x runs from 1.000 u at b and c to 2.000 u at a and d}
expect "range, negative" {crossings::range_words x u {{-0.5 a} {-0.25 b}}} "x runs from \u22120.5000 u at a to \u22120.2500 u at b"
expect "range, empty" {crossings::range_words x u {}} error
expect "range, one value" {crossings::range_words x u {{1 a} {1 b}}} {x is 1.000 u throughout}

# The summary of the amplifier's crossings.
proc rr_results {{missed {}} {dead {}}} {
    global plan
    set out {}
    foreach c [lmap {c p t e} [crossings::crossing_list rr_opamp] {set c}] {
        set op {}
        foreach r [dict get $plan op] { dict set op [dict get $r name] {12 met} }
        set loop {}
        foreach v {0.1 0.9 1.7} {
            set values {}
            foreach r [dict get $plan loop] {
                set name [dict get $r name]
                if {$v ni [dict get $plan at $name]} continue
                dict set values $name [list 20 [expr {[lsearch -exact $missed "$c $v $name"] >= 0 ? "missed" : "met"}]]
            }
            dict set loop $v [dict create figures {gain_db 80 ugf_mhz 1.5 pm_deg 60 gm_db 12} values $values]
        }
        dict set out $c [dict create figures {iq_ua 12} out_mv -0.05 op $op loop $loop \
            fails [expr {[dict exists $dead $c] ? [dict get $dead $c] : {}}]]
    }
    return $out
}
expect "rr summary, every row met" {string match "Every row is met at every crossing. The block still works at every crossing*" [crossings::schematic_summary rr_opamp $plan [rr_results]]} 1
expect "rr summary, a miss" {string match "The row gain_margin is missed at ss_caplow_cold (1.7 V) and ff_caphigh_cold (1.7 V), and every other row is met at every crossing. The block still works*" [crossings::schematic_summary rr_opamp $plan [rr_results {{ss_caplow_cold 1.7 gain_margin} {ff_caphigh_cold 1.7 gain_margin}}]]]} 1
expect "rr summary, stops working" {string match "*The block stops working at ff_hot, where the loop reader could not read the loop at 0.1 V (x).*" [crossings::schematic_summary rr_opamp $plan [rr_results {} {ff_hot {{the loop reader could not read the loop at 0.1 V (x)}}}]]]} 1
expect "rr page" {string match "*| ss_cold | ss | high | \u221240 | 12.00 | \u22120.05000 | met |*| ff_caphigh_hot | 1.7 | 80.00 | 1.500 | 60.00 | 12.00 | \u2014 | met | met | met |*" [crossings::schematic_page rr_opamp rr_opamp $plan [rr_results]]]} 1

cleanupTests
