#!/usr/bin/env tclsh
# The pair's datasheet, blocks/pair/datasheet.md (make pair-reference).
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs
package require csv
source [file join $root blocks pair choose_w.tcl]

namespace eval ref {
    variable fixture tests/fixtures/differential-pair-steering-exercise.txt
    variable names {itail_ua gain v90_mv}
}

# The examples of the seed's section "Examples": a dict N -> {design figs}.
# Example 3 prints no steering input (no crossing), so only 1 and 2 are
# asked for; a missing design or figure is an error.
proc ref::examples {path {want {1 2}}} {
    if {![file readable $path]} { error "reference: cannot read $path" }
    set fh [open $path]; fconfigure $fh -encoding utf-8; set text [read $fh]; close $fh
    set parts [regexp -all -indices -inline {(?n)^Example (\d+)$} $text]
    set out {}
    foreach n $want {
        set start -1
        foreach {all num} $parts {
            if {[string range $text {*}$num] eq $n} { set start [lindex $all 1] }
        }
        if {$start < 0} { error "reference: $path has no Example $n" }
        set rest [string range $text $start end]
        set next [regexp -indices -inline {(?n)^Example \d+$} [string range $rest 1 end]]
        if {$next ne ""} { set rest [string range $rest 0 [lindex $next 0 0]] }
        if {![regexp {(?w)(^\.subckt pair .*?^\.ends$)} $rest -> design]} {
            error "reference: Example $n has no .subckt pair ... .ends"
        }
        set figs {}
        foreach {key re} {
            itail_ua {Tail current: ([0-9.]+) \u00b5A}
            gain     {Differential gain: ([0-9.]+) }
            v90_mv   {Input for 90 % steering: ([0-9.]+) mV}
        } {
            if {![regexp $re $rest -> v] || ![string is double -strict $v]} {
                error "reference: Example $n has no figure for $key"
            }
            dict set figs $key $v
        }
        dict set out $n [list $design $figs]
    }
    return $out
}

# Runs one design in the seed's contract (five ports, ground on node 0) in
# the steering bench; returns its figures.
proc ref::run {tag design} {
    global root
    variable names
    if {![regexp {(?n)^\.subckt pair inp inn d1 d2 nb\s*$} $design]} {
        error "reference: $tag is not in the seed's contract (.subckt pair inp inn d1 d2 nb)"
    }
    regsub {(?n)^\.subckt pair } $design {.subckt pair_seed } design
    set wrap ".subckt pair inp inn d1 d2 nb vss\nX1 inp inn d1 d2 nb pair_seed\n.ends"
    lassign [brs::spice::bench_parts [file join $root blocks pair benches steer.sp]] circuit body
    set deck [join [list "* pair reference: $tag" [brs::spice::lib_line tt] ".param vdd=1.8" \
                        $design $wrap $circuit .control $body .endc .end] \n]
    set run [file join $root build runs reference $tag]
    set log [brs::spice::run $run $deck]
    return [brs::spice::pick [brs::spice::figures $log] $names $run]
}

proc ref::grader_design {} {
    global root
    set fh [open [file join $root blocks pair pair_grader.spice]]; set t [read $fh]; close $fh
    if {![regexp {(?w)(^\.subckt pair .*?^\.ends$)} $t -> d]} { error "reference: pair_grader.spice has no subcircuit" }
    return $d
}

proc ref::f {x} { return [format %#.4g $x] }

# A limits row's rule in words: "\u2265 min and \u2264 max unit".
proc ref::rule {row} {
    set rule {}
    if {[dict exists $row min]} { lappend rule "\u2265 [dict get $row min]" }
    if {[dict exists $row max]} { lappend rule "\u2264 [dict get $row max]" }
    return "[join $rule { and }] [dict get $row unit]"
}

# Where the stretch rows at the extreme corners would put Wf: the least Wf
# whose gain holds at ss, 125 C, and the greatest whose steering input holds
# at ff, -40 C. Returns {wmin_gain wmax_steer}.
proc ref::corner_edges {} {
    set lim [file join $::root signoff pair.limits.toml]
    set g [brs::limits::row $lim gain]
    set v [brs::limits::row $lim steer90]
    set ok_g [lmap c [sweep 1.00 2.60 0.02 ss 125] {
        expr {[brs::limits::miss $g [dict get [lindex $c 1] gain]] eq "" ? [lindex $c 0] : [continue]}}]
    set ok_v [lmap c [sweep 0.80 2.40 0.02 ff -40] {
        expr {[brs::limits::miss $v [dict get [lindex $c 1] v90_mv]] eq "" ? [lindex $c 0] : [continue]}}]
    if {$ok_g eq "" || $ok_v eq ""} { error "reference: a corner sweep found no passing Wf" }
    set wg [tcl::mathfunc::min {*}$ok_g]
    set wv [tcl::mathfunc::max {*}$ok_v]
    if {$wg <= 1.00 || $wv >= 2.40} { error "reference: a corner edge lies at the end of its sweep" }
    return [list $wg $wv]
}

# The spec values signoff wrote (spec/values.csv): a list of {row where value}.
proc ref::values {path} {
    if {![file readable $path]} { error "reference: no $path; run the sign-off first (make pair-reference does)" }
    set fh [open $path]; set lines [split [string trim [read $fh]] \n]; close $fh
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "reference: $path: unknown header" }
    set out {}
    foreach line [lrange $lines 1 end] {
        set r [csv::split $line]
        if {[llength $r] != 5 || ![brs::isnum [lindex $r 2]]} { error "reference: $path: cannot read '$line'" }
        lappend out [lrange $r 0 2]
    }
    return $out
}

# The prediction check's rows for this block, as a table.
proc ref::prediction_section {} {
    set rows [brs::predict::block [file join $::root blocks pair]]
    set L {}
    lappend L "## Predicted against simulated" ""
    lappend L "Run: \`make check-prediction\` (tclsh bin/brs predict blocks/pair), one op of the schematic in the steering bench at tt, 27 \u00b0C. The sizing-time figures are the engine's, stored in sizes.tcl. The table figures are the tables read at each device's simulated terminal voltages, times its W." ""
    lappend L "| Device | Comparison | Figure | Predicted | Simulated | Error |" "|---|---|---|---|---|---|"
    foreach r $rows {
        lassign $r name kind k p sim e
        set unit [expr {$k eq "id" ? "\u00b5A" : "\u00b5S"}]
        lappend L [format "| %s | %s | %s | %s %s | %s %s | %+.2f %% |" $name \
            [expr {$kind eq "sizing" ? "sizing-time" : "table"}] [expr {$k eq "id" ? "ID" : "gm"}] \
            [f [expr {$p * 1e6}]] $unit [f [expr {$sim * 1e6}]] $unit [expr {$e * 100}]]
    }
    lappend L ""
    return [join $L \n]
}

proc ref::signoff_section {layout schematic} {
    set lim [file join $::root signoff pair.limits.toml]
    set sch {}
    foreach r $schematic { dict set sch [lindex $r 0]|[lindex $r 1] [lindex $r 2] }
    set L {}
    lappend L "## Sign-off figures" ""
    lappend L "Extracted: \`signoff run signoff/pair.toml\` (make signoff-pair), build/signoff/pair/spec/values.csv."
    lappend L "Schematic: \`signoff sim signoff/pair.toml steer --corner tt --schematic --samples 0\` (make pair-reference), build/signoff/pair.sim.steer/spec/values.csv." ""
    lappend L "| Row | Where | Schematic | Extracted | Rule | Status |" "|---|---|---|---|---|---|"
    # A statistic row prints two figures, mean less and plus three sigma:
    # shown as one line, judged on the side its rule binds.
    set seen {}
    foreach r $layout { dict lappend seen [lindex $r 0]|[lindex $r 1] [lindex $r 2] }
    dict for {key vs} $seen {
        lassign [split $key |] name where
        set row [brs::limits::row $lim $name]
        # Set with if, not expr, which would print 20.00 as 20.0.
        if {[dict exists $sch $key]} { set s [f [dict get $sch $key]] } else { set s "\u2014" }
        if {[llength $vs] == 1} {
            set v [lindex $vs 0]; set shown [f $v]
        } elseif {[llength $vs] == 2} {
            lassign [lsort -real $vs] lo hi
            set v [expr {[dict exists $row min] ? $lo : $hi}]
            set shown "[f $lo] to [f $hi] (mean \u2213 3\u03c3)"
        } else { error "reference: $key has [llength $vs] values" }
        set st [expr {[brs::limits::miss $row $v] eq "" ? "met" : "missed"}]
        if {[dict exists $row stretch]} { append st " (stretch)" }
        lappend L "| $name | $where | $s | $shown | [rule $row] | $st |"
    }
    lappend L ""
    return [join $L \n]
}

proc ref::datasheet {ex results edges} {
    global root
    set blk [brs::block::load [file join $root blocks pair]]
    set lim [file join $root signoff pair.limits.toml]
    set L {}
    lappend L "*Generated by blocks/pair/reference.tcl (make pair-reference) from sizes.tcl, the specification and its runs; do not edit.*" ""
    lappend L "# pair: the 20 \u00b5A NMOS pair" ""
    lappend L "The input pair of \"Steer the current\" (lesson E5.1.1): M1 and M2 steer the tail of M5,"
    lappend L "which copies the bench's 20 \u00b5A reference in an 8/1 NMOS diode on nb."
    lappend L "Subcircuit: `.subckt pair [join [dict get $blk ports]]` (grader form: `.subckt pair [join [dict get $blk grader_ports]]`, vss on node 0)." ""
    lappend L "## Devices" "" "| Device | Model | Wf (\u00b5m) | nf | L (\u00b5m) | Role | ID at sizing (\u00b5A) | gm at sizing (\u00b5S) |" "|---|---|---|---|---|---|---|---|"
    dict for {dev d} [dict get $blk devices] {
        lappend L "| $dev | [dict get $d model] | [dict get $d wf] | [dict get $d nf] | [dict get $d l] | [dict get $d role] | [f [expr {[dict get $d id] * 1e6}]] | [f [expr {[dict get $d gm] * 1e6}]] |"
    }
    lappend L "" "The engine sizes every device (make pair-size, blocks/pair/size.tcl). M1 and M2 sit where the lesser relative margin of gain and steer90 is greatest, with the tail current a constraint. M5 is one finger refined on the bench's tail current to 20 \u00b5A, because its VDS is below the diode's. The last two columns are the engine's figures at the sizing condition, the steering bench at zero input, tt, 27 \u00b0C. The Wf sweep of M1 and M2 (make pair-sweep) is the second simulation of the choice." ""
    lappend L "## Specification" "" "| Check | Rule | How measured |" "|---|---|---|"
    foreach r [brs::limits::specs $lim] {
        set how [dict get $r about]
        if {[dict exists $r samples]} {
            append how " ([dict get $r samples] mismatch samples at tt)"
        } elseif {[dict exists $r corners]} {
            append how " (at [join [dict get $r corners] {, }])"
        } else { append how " (at every corner)" }
        if {[dict exists $r stretch]} { append how "; stretch, gates nothing" }
        lappend L "| [dict get $r name] | [rule $r] | $how |"
    }
    lappend L "" "## Reference points: ngspice 45 beside the seed's ngspice 42" ""
    lappend L "ngspice 45 figures: run `make pair-reference` (blocks/pair/reference.tcl, the bench blocks/pair/benches/steer.sp at tt, 27 \u00b0C; run folders build/runs/reference/*)."
    lappend L "Seed figures: \"Steer the current\", section \"Examples\", measured by its grader on ngspice 42." ""
    lappend L "| Design | Tail current (\u00b5A) 45 / 42 | Gain 45 / 42 | 90 % steering input (mV) 45 / 42 |" "|---|---|---|---|"
    foreach n [dict keys $ex] {
        lassign [dict get $ex $n] design seed
        set got [dict get $results ex$n]
        set row "| Example $n ([lindex [regexp -inline {W=[0-9.]+ L=[0-9.]+} [lindex [regexp -inline {(?n)^XM1 .*$} $design] 0]] 0]) |"
        foreach k {itail_ua gain v90_mv} { append row " [f [dict get $got $k]] / [dict get $seed $k] |" }
        lappend L $row
    }
    set got [dict get $results chosen]
    set m1 [dict get $blk devices M1]
    set row "| chosen ([dict get $m1 nf] \u00d7 W=[dict get $m1 wf] L=[dict get $m1 l]) |"
    foreach k {itail_ua gain v90_mv} { append row " [f [dict get $got $k]] / \u2014 |" }
    lappend L $row ""
    lassign $edges wg wv
    lappend L "## The extreme corners" ""
    lappend L "Run: \`make pair-reference\` (blocks/pair/choose_w.tcl's sweep of Wf at ss, 125 \u00b0C and at ff, \u221240 \u00b0C, steps of 0.02 \u00b5m)."
    lappend L "At ss, 125 \u00b0C the gain reaches 5.2 only from Wf = $wg \u00b5m; at ff, \u221240 \u00b0C the 90 % steering input"
    lappend L "stays at 160 mV or more only up to Wf = $wv \u00b5m. No one width meets both, so the stretch rows"
    lappend L "gain_corners and steer90_corners cannot both hold on the bench's fixed 20 \u00b5A and 50 k\u03a9: the gain"
    lappend L "is gm\u00b7R, the steering input falls as gm/ID rises, and gm/ID moves with process and temperature by"
    lappend L "more than the window between the two rows allows. They are printed, unmet, by every sign-off run." "" ""
    return [join $L \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set ex [ref::examples [file join $root $ref::fixture]]
        set results {}
        dict for {n v} $ex { dict set results ex$n [ref::run example$n [lindex $v 0]] }
        dict set results chosen [ref::run chosen [ref::grader_design]]
        set text [ref::datasheet $ex $results [ref::corner_edges]]
        append text [ref::prediction_section] \n
        append text [ref::signoff_section \
            [ref::values [file join $root build signoff pair spec values.csv]] \
            [ref::values [file join $root build signoff pair.sim.steer spec values.csv]]]
        set fh [open [file join $root blocks pair datasheet.md] w]
        fconfigure $fh -encoding utf-8
        puts -nonewline $fh $text
        close $fh
        puts "reference: wrote blocks/pair/datasheet.md"
    } msg]} {
        puts stderr "reference: $msg"
        exit 1
    }
}
