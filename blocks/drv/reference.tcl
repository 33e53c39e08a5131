#!/usr/bin/env tclsh
# The push-pull stage's datasheet, blocks/drv/datasheet.md (make drv-reference).
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs
source [file join $root blocks drv size.tcl]

namespace eval ref {
    variable fixture tests/fixtures/push-pull-driver-sizing-exercise.txt
    variable names {in_ua ip_ua}
    variable figs {
        in_ua    {NMOS current: ([0-9.]+) \u00b5A}
        ip_ua    {PMOS current: ([0-9.]+) \u00b5A}
        area_um2 {Gate area: ([0-9.]+) (\S?)\u00b5m\u00b2}
    }
    variable keys {in_ua ip_ua area_um2}
    variable sims {{drive {--samples 0}} {gatearea {}}}
}

proc ref::examples {path {want {1 2 3}}} {
    variable figs
    return [brs::datasheet::examples $path drv $figs $want]
}

proc ref::area {path} {
    if {[info commands ::brs::gatearea::read] eq ""} { error "reference: brs::gatearea::read is not there yet" }
    return [dict get [brs::gatearea::read $path drv] area]
}

# A design's currents in the drive bench and its gate area, read from the
# design as written.
proc ref::run {tag design} {
    global root
    variable names
    set run [file join $root build runs drv_reference $tag]
    set got [brs::datasheet::run_seed [file join $root blocks drv] [file join $root blocks drv benches drive.sp] \
                 $tag $design $names $run]
    set fh [open [file join $run design.spice] w]; puts $fh $design; close $fh
    dict set got area_um2 [area [file join $run design.spice]]
    return $got
}

proc ref::grader_design {} { return [brs::datasheet::grader_design [file join $::root blocks drv]] }

# Areas to four decimals, as the seed prints them: 1.1775, 1.203.
proc ref::area_text {a} { return [regsub {\.?0+$} [format %.4f $a] {}] }

# N W=1 L=0.15, P W=2.85 L=0.15
proc ref::label {design} {
    set out {}
    foreach dev {N P} {
        if {![regexp "(?n)^X$dev .*\\m(W=\\S+) (L=\\S+)" $design -> w l]} { error "reference: the design has no X$dev with W= and L=" }
        lappend out "$dev $w $l"
    }
    return [join $out {, }]
}

# The sizing of each device: the tables' Wf recomputed here through
# size.tcl's intent, beside the simulations and the refined Wf that
# sizes.tcl's notes record.
proc ref::sizing {blk {path {}}} {
    global root corner temp target intent
    if {$path eq ""} { set path [file join $root blocks drv sizes.tcl] }
    set fh [open $path]; set text [read $fh]; close $fh
    set out {}
    dict for {dev i} $intent {
        set re "(?n)^# $dev: tables Wf (\\S+) um; simulated (\\d+) times?, refined to Wf (\\S+) um, (\\S+) uA\\.\$"
        if {![regexp $re $text -> note_wf sims refined current]} { error "reference: sizes.tcl has no note on how $dev was sized" }
        set wf [dict get [brs::sizer::at_bias [model_name [dict get $i model]] $corner $temp [dict get $i l] $target \
                              [dict get $i vgs] [dict get $i vds] 0 [dict get $i nf]] wf]
        if {$wf != $note_wf} { error "reference: the tables give $dev Wf $wf um, sizes.tcl's note $note_wf um (make drv-size)" }
        if {$refined != [dict get $blk devices $dev wf]} { error "reference: sizes.tcl's note refines $dev to $refined um, its size is [dict get $blk devices $dev wf] um" }
        dict set out $dev [list $wf $sims $refined]
    }
    return $out
}

# What the examples show, in numbers from the runs; a sentence that no
# longer holds fails.
proc ref::lesson {results} {
    global root
    set lim [file join $root signoff drv.limits.toml]
    set rn [brs::limits::row $lim nmos_current]
    set rp [brs::limits::row $lim pmos_current]
    set ra [brs::limits::row $lim gate_area]
    set aim [expr {([dict get $rn min] + [dict get $rn max]) / 2.0}]
    lassign [lmap n {1 2 3} {dict get $results ex$n}] e1 e2 e3
    if {[dict get $e1 in_ua] >= [dict get $rn min] || [dict get $e1 ip_ua] >= [dict get $rp min]
        || [dict get $e2 in_ua] <= [dict get $rn max]
        || [brs::limits::miss $rn [dict get $e3 in_ua]] ne "" || [brs::limits::miss $ra [dict get $e3 area_um2]] eq ""} {
        error "reference: the examples no longer show what the datasheet says of them"
    }
    set L {}
    lappend L [format "The square law with the long-device constants (Example 1) misses the short devices by a factor of %.2f in N and %.2f in P." \
        [expr {$aim / [dict get $e1 in_ua]}] [expr {$aim / [dict get $e1 ip_ua]}]]
    lappend L [format "Scaling N once by its shortfall (Example 2) lands %.1f %% high, because the wider device carries more current per micron." \
        [expr {([dict get $e2 in_ua] / $aim - 1) * 100}]]
    lappend L [format "With a long NMOS (Example 3) the square law meets the NMOS current, but the stage's gate area is %.1f times the budget." \
        [expr {[dict get $e3 area_um2] / [dict get $ra max]}]]
    return [join $L " "]
}

proc ref::datasheet {ex results} {
    global root
    variable keys
    set blk [brs::block::load [file join $root blocks drv]]
    set area 0
    dict for {dev d} [dict get $blk devices] { set area [expr {$area + [dict get $d wf] * [dict get $d l] * [dict get $d nf]}] }
    set L {}
    lappend L "*Generated by blocks/drv/reference.tcl (make drv-reference) from sizes.tcl, the specification and its runs; do not edit.*" ""
    lappend L "# drv: the push-pull output stage" ""
    lappend L "The output stage of the push-pull stage sizing exercise: N pulls dn down and P pulls dp up, both at L = 0.15 \u00b5m."
    lappend L "With 1.2 V on its gate and 1.2 V across it, each carries 300 \u00b5A within 5 % at tt, and both gates together stay within the gate-area budget."
    lappend L "Subcircuit: `.subckt drv [join [dict get $blk ports]]` (grader form: `.subckt drv [join [dict get $blk grader_ports]]`, vss on node 0)." ""
    lappend L "## Devices" "" [brs::datasheet::devices_table $blk]
    lappend L "" "The gate area, the sum of W \u00b7 L \u00b7 m over both devices, is [area_text $area] \u00b5m\u00b2. The last two columns are the tables' figures at each device's refined Wf and the sizing condition, the drive bench at tt, 27 \u00b0C." ""
    lappend L "## Sizing" ""
    lappend L "Run: `make drv-size` (blocks/drv/size.tcl). The engine reads each device's Wf from the tables at the bench's bias in one finger, then simulates the device alone at that bias and rescales Wf on its current until it lands on the target. The tables' Wf below is recomputed by blocks/drv/reference.tcl through size.tcl's intent and brs::sizer::at_bias. The simulations and the refined Wf are sizes.tcl's." ""
    lappend L "| Device | Wf from the tables (\u00b5m) | Simulations | Refined Wf (\u00b5m) | Change |" "|---|---|---|---|---|"
    dict for {dev s} [sizing $blk] {
        lassign $s wf sims refined
        lappend L [format "| %s | %s | %d | %s | %+.2f %% |" $dev $wf $sims $refined [expr {($refined / $wf - 1) * 100}]]
    }
    lappend L "" [brs::datasheet::spec_section [file join $root signoff drv.limits.toml]]
    lappend L "## Reference points: ngspice 45 beside the seed's ngspice 42" ""
    lappend L "ngspice 45 figures: run `make drv-reference` (blocks/drv/reference.tcl, the bench blocks/drv/benches/drive.sp at tt, 27 \u00b0C; run folders build/runs/drv_reference/*). Each gate area is brs::gatearea::read over the design as written."
    lappend L "Seed figures: the push-pull stage sizing exercise, section \"Examples\", measured by its grader on ngspice 42." ""
    lappend L "| Design | NMOS current (\u00b5A) 45 / 42 | PMOS current (\u00b5A) 45 / 42 | Gate area (\u00b5m\u00b2) 45 / 42 |" "|---|---|---|---|"
    foreach n [dict keys $ex] {
        lassign [dict get $ex $n] design seed
        set got [dict get $results ex$n]
        lappend L "| Example $n ([label $design]) |[brs::datasheet::beside $got $seed {in_ua ip_ua}] [area_text [dict get $got area_um2]] / [dict get $seed area_um2] |"
    }
    set got [dict get $results tool]
    lappend L "| tool ([label [grader_design]]) |[brs::datasheet::beside $got {} {in_ua ip_ua}] [area_text [dict get $got area_um2]] / \u2014 |" ""
    lappend L [lesson $results] "" ""
    return [join $L \n]
}

# Everything above the sign-off figures.
proc ref::body {ex results} {
    global root
    set text [ref::datasheet $ex $results]
    append text [brs::datasheet::prediction_section [file join $root blocks drv] \
                     "one op of the schematic in the drive bench at tt, 27 \u00b0C"] \n
    append text [brs::datasheet::included Crossings [file join $root blocks drv crossings.md]]
    return $text
}

proc ref::results {ex} {
    set results {}
    dict for {n v} $ex { dict set results ex$n [run example$n [lindex $v 0]] }
    dict set results tool [run tool [grader_design]]
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set ex [ref::examples [file join $root $ref::fixture]]
        set text [ref::body $ex [ref::results $ex]]
        append text [brs::datasheet::signoff_figures drv $ref::sims]
        brs::datasheet::write [file join $root blocks drv datasheet.md] $text
        puts "reference: wrote blocks/drv/datasheet.md"
    } msg]} {
        puts stderr "reference: $msg"
        exit 1
    }
}
