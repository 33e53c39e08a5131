#!/usr/bin/env tclsh
# The second simulation of the engine's choice for M1 and M2: the steering
# bench swept over Wf at L = 1, the tail as sizes.tcl has it.
# Usage: tclsh blocks/pair/choose_w.tcl ?from to step? (um, per finger)
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs

set rowmap {tail_current itail_ua gain gain steer90 v90_mv}

proc sweep {from to step {corner tt} {temp 27}} {
    global root rowmap
    set values {}
    set n [expr {round(($to - $from) / $step)}]
    for {set i 0} {$i <= $n} {incr i} { lappend values [format %.3f [expr {$from + $i * $step}]] }
    set blk [brs::block::load [file join $root blocks pair]]
    # The swept devices take W from the parameter; the tail keeps its size.
    set header [list [brs::spice::lib_line $corner] ".temp $temp" ".param vdd=1.8 wf=[lindex $values 0]" \
                    [brs::netlist::subckt $blk cell {M1 wf M2 wf}]]
    set deck [brs::spice::sweep_deck "pair: Wf sweep of M1, M2 (blocks/pair/choose_w.tcl)" \
                  $header [file join $root blocks pair benches steer.sp] wf $values]
    set run [file join $root build runs choose_w_${corner}_$temp]
    set log [brs::spice::run $run $deck]
    set cands {}
    foreach r [brs::spice::sweep_figures $log wf $values [dict values $rowmap] $run] {
        lassign $r wf f
        lappend cands [list $wf $f]
    }
    return $cands
}

proc rows {} {
    global root rowmap
    set lim [file join $root signoff pair.limits.toml]
    return [lmap {row fig} $rowmap {list $fig [brs::limits::row $lim $row]}]
}

# The window where every row holds, and the sweep's own max-min of gain
# and steer90 with the tail as a constraint, as the engine chooses.
proc judge {cands} {
    set w [brs::window::choose $cands [rows]]
    lassign [rows] tail gain steer
    dict set w maxmin [lindex [brs::sizer::maxmin $cands [list $gain $steer] [list $tail]] 0]
    return $w
}

proc committed_wf {} {
    global root
    set blk [brs::block::load [file join $root blocks pair]]
    return [dict get $blk devices M1 wf]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [expr {[llength $argv] ? $argv : {1.20 2.20 0.01}}] from to step
    if {[catch {
        set cands [sweep $from $to $step]
        set w [judge $cands]
        foreach c [lsort -real -index 0 $cands] {
            lassign $c x f
            puts [format "Wf %.3f  itail %.3f uA  gain %.4f  v90 %.2f mV  %s" $x \
                [dict get $f itail_ua] [dict get $f gain] [dict get $f v90_mv] \
                [expr {[dict exists $w fails $x] ? [join [dict get $w fails $x] {; }] : "ok"}]]
        }
        set wf [committed_wf]
        set gap [expr {abs([dict get $w maxmin] - $wf)}]
        puts "window Wf [dict get $w lo] to [dict get $w hi] um; the sweep's max-min at Wf [dict get $w maxmin] um, the engine's Wf $wf um"
        if {$gap > $step + 1e-9} { error "the sweep and the engine differ by [format %.3f $gap] um, more than one step of $step um" }
        puts "agree within one step of $step um"
    } msg]} {
        puts stderr "choose_w: $msg"
        exit 1
    }
}
