#!/usr/bin/env tclsh
# pair: the design intent in gm/ID terms, sized by the engine; writes sizes.tcl.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs

# The conditions of the steering bench (benches/steer.sp) at tt, 27 C.
set corner tt
set temp 27
set vdd 1.8
set vcm 1.2
set rload 50e3
set itail 20e-6
set diode {wf 8 nf 1 l 1}
set model sky130_fd_pr__nfet_01v8
set at [list bench steer corner $corner temp $temp vdd $vdd sources {Vid 0}]

# M1 and M2 carry half the tail each at zero input, in two fingers for the
# common-centroid quad. Their gm/ID sets both binding rows: the gain wants
# it high, the 90 % steering input low. M5 copies the bench's diode in one
# finger and is refined on the bench's tail current, because its VDS is
# below the diode's.
set intent {
    M1 {l 1 nf 2 role input}
    M2 {l 1 nf 2 role input}
    M5 {l 1 nf 1 role tail}
}
set limits [file join $root signoff pair.limits.toml]
set objective [list [list gain [brs::limits::row $limits gain]] [list v90_mv [brs::limits::row $limits steer90]]]
set constraint [list [list itail_ua [brs::limits::row $limits tail_current]]]

# The tail row's window ends a refinement that the grid stops short of 0.2 %.
set tail_row [brs::limits::row $limits tail_current]
set window [list [expr {[dict get $tail_row min] * 1e-6}] [expr {[dict get $tail_row max] * 1e-6}]]

# Table figures of M1 at gm/ID g, or at a known finger width wf: the
# source follows the gate at VCM.
proc input_device {g {wf {}}} {
    global corner temp vcm vdd rload itail model
    set id [expr {$itail / 2}]
    set vs 0.4
    for {set pass 0} {$pass < 8} {incr pass} {
        set vds [expr {$vdd - $id * $rload - $vs}]
        if {$wf eq ""} {
            set sz [brs::sizer::size $model $corner $temp $g 1 $id $vds $vs {} 2]
        } else {
            set sz [brs::sizer::bias $model $corner $temp 1 $id $vs $vds $wf 2]
        }
        set next [expr {$vcm - [dict get $sz vgs]}]
        if {abs($next - $vs) < 1e-5} { return $sz }
        set vs $next
    }
    error "pair: the input device's source does not settle in 8 passes"
}

# The table's 90 % steering input of a pair of known size: the gates part
# by the two devices' VGS at 90 % and 10 % of the tail, their common source
# halfway below VCM.
proc steer90 {wf nf} {
    global corner temp vcm vdd rload itail model
    set i1 [expr {0.9 * $itail}]; set i2 [expr {0.1 * $itail}]
    set vs 0.4
    for {set pass 0} {$pass < 8} {incr pass} {
        set v1 [dict get [brs::sizer::bias $model $corner $temp 1 $i1 $vs [expr {$vdd - $i1 * $rload - $vs}] $wf $nf] vgs]
        set v2 [dict get [brs::sizer::bias $model $corner $temp 1 $i2 $vs [expr {$vdd - $i2 * $rload - $vs}] $wf $nf] vgs]
        set next [expr {$vcm - ($v1 + $v2) / 2}]
        if {abs($next - $vs) < 1e-5} { return [expr {($v1 - $v2) * 1e3}] }
        set vs $next
    }
    error "pair: the common source at 90 % steering does not settle in 8 passes"
}

proc table_margins {g} {
    global rload
    set sz [input_device $g]
    set gain [expr {[dict get $sz gm] * $rload / (1 + [dict get $sz gds] * $rload)}]
    set figs [dict create gain $gain v90_mv [steer90 [dict get $sz wf] [dict get $sz nf]]]
    return [list $sz $figs [margin_gap $figs]]
}

# Gain margin less steering margin: rises with gm/ID and with Wf.
proc margin_gap {figs} {
    global objective
    lassign $objective g s
    expr {[brs::sizer::margin [lindex $g 1] [dict get $figs gain]]
          - [brs::sizer::margin [lindex $s 1] [dict get $figs v90_mv]]}
}

# The steering bench on the block at these finger widths, one ngspice run
# for each pair of widths.
set benches {}
proc bench {wfin wftail} {
    global root corner temp vdd benches
    set key [format "%.6g %.6g" $wfin $wftail]
    if {[dict exists $benches $key]} { return [dict get $benches $key] }
    set blk [brs::block::load [file join $root blocks pair]]
    foreach dev {M1 M2} { dict set blk devices $dev wf $wfin; dict set blk devices $dev nf 2 }
    dict set blk devices M5 wf $wftail; dict set blk devices M5 nf 1
    lassign [brs::spice::bench_parts [file join $root blocks pair benches steer.sp]] circuit body
    set deck [brs::spice::block_deck "pair: steering bench at Wf $wfin, tail $wftail (blocks/pair/size.tcl)" \
        $corner $temp $vdd [brs::netlist::subckt $blk cell] $circuit [list $body]]
    set log [brs::spice::run [file join $root build runs pair_size] $deck]
    dict set benches $key [brs::spice::pick [brs::spice::figures $log] {itail_ua gain v90_mv} "pair bench at Wf $wfin"]
    return [dict get $benches $key]
}

proc tail_current {wfin size} { expr {[dict get [bench $wfin [dict get $size wf]] itail_ua] * 1e-6} }

# Secant to a zero of fn, at most count evaluations; it ends when fn is
# within tol of zero or x moves less than xtol.
proc zero {fn x0 x1 count tol {xtol 1e-4}} {
    set f0 [{*}$fn $x0]; set f1 [{*}$fn $x1]
    for {set i 2} {$i < $count} {incr i} {
        if {abs($f1) < $tol || $f1 == $f0 || abs($x1 - $x0) < $xtol} { return $x1 }
        set x2 [expr {$x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)}]
        set x0 $x1; set f0 $f1
        set x1 $x2; set f1 [{*}$fn $x1]
    }
    if {abs($f1) < $tol} { return $x1 }
    error "pair: no zero within $count evaluations (last x $x1, f $f1)"
}

# Bisection for a zero of fn between lo and hi, where it changes sign, in
# count halvings. The tables' Wf lies on the grid, so the margins are steps
# in gm/ID, which a secant would leave.
proc bisect {fn lo hi count} {
    set flo [{*}$fn $lo]; set fhi [{*}$fn $hi]
    if {$flo * $fhi > 0} { error "pair: no sign change between $lo and $hi ($flo, $fhi)" }
    for {set i 0} {$i < $count} {incr i} {
        set m [expr {($lo + $hi) / 2.0}]
        set fm [{*}$fn $m]
        if {$fm == 0} { return $m }
        if {$fm * $flo > 0} { set lo $m; set flo $fm } else { set hi $m; set fhi $fm }
    }
    return [expr {abs($flo) < abs($fhi) ? $lo : $hi}]
}

proc sim_gap {wftail wfin} { margin_gap [bench [format %.4f $wfin] $wftail] }

proc main {{path {}}} {
    global root corner temp vdd vcm rload itail diode model intent objective constraint at window

    # The bench's diode sets M5's gate and its gm/ID.
    set nb [brs::sizer::diode $model $corner $temp [dict get $diode l] $itail [dict get $diode wf] [dict get $diode nf]]

    # Pair from the tables: the gm/ID where the two margins are equal.
    set g [bisect {apply {{g} { lindex [table_margins $g] 2 }}} 11 13 12]
    lassign [table_margins $g] sz figs
    set wf_table [dict get $sz wf]
    puts [format "pair: tables give gm/ID %.3f /V, Wf %s um x 2; gain %.4f, steer90 %.2f mV" \
        $g $wf_table [dict get $figs gain] [dict get $figs v90_mv]]

    # Tail from the tables at the pair's source, then refined on the bench.
    set tail [brs::sizer::size $model $corner $temp [dict get $nb gmid] 1 $itail \
        [expr {$vcm - [dict get $sz vgs]}] 0 {} 1]
    set r [brs::sizer::refine [list tail_current $wf_table] [dict get $tail wf] 1 $itail wf 5 0.002 $window]
    set wftail [dict get $r wf]
    puts "pair: tables give the tail Wf [dict get $tail wf] um; the bench refines it to $wftail um"

    # Pair on the bench: equal margins, then the better of the two grid
    # points either side. The tail is a constraint, never in the max-min
    # (design review R3.4).
    set x [zero [list sim_gap $wftail] $wf_table [expr {$wf_table * 1.02}] 8 2e-4]
    set lo [format %.3f [expr {floor($x / $brs::sizer::grid) * $brs::sizer::grid}]]
    set hi [format %.3f [expr {$lo + $brs::sizer::grid}]]
    set cands [list [list $lo [bench $lo $wftail]] [list $hi [bench $hi $wftail]]]
    lassign [brs::sizer::maxmin $cands $objective $constraint] wfin least
    puts "pair: the bench's margins are equal at Wf [format %.4f $x] um; chosen Wf $wfin um, least margin [format %.2f [expr {$least * 100}]] %"

    # The tail once more with the chosen pair, whose source it sits under.
    set r [brs::sizer::refine [list tail_current $wfin] $wftail 1 $itail wf 5 0.002 $window]
    set wftail [dict get $r wf]
    set final [bench $wfin $wftail]

    # Sizing-time figures: the tables at the chosen sizes and the bench's
    # bias as the engine predicts it.
    set m1 [input_device {} $wfin]
    set vs [expr {$vcm - [dict get $m1 vgs]}]
    set r5 [brs::table::lookup $model $corner $temp 1 0 $vs [dict get $nb vgs] $wftail]
    set id5 [expr {[dict get $r5 ID_W] * $wftail}]
    set sizes {}
    foreach dev {M1 M2} {
        dict set sizes $dev [dict merge [list model $model wf $wfin] [dict get $intent $dev] \
            [list id [format %.5g [dict get $m1 id]] gm [format %.5g [dict get $m1 gm]] at $at]]
    }
    dict set sizes M5 [dict merge [list model $model wf $wftail] [dict get $intent M5] \
        [list id [format %.5g $id5] gm [format %.5g [expr {[dict get $r5 GM_ID] * $id5}]] at $at]]
    if {$path eq ""} { set path [file join $root blocks pair sizes.tcl] }
    brs::block::write_sizes $path "blocks/pair/size.tcl (make pair-size)" $sizes [list \
        "Engine: gm/ID [format %.3f $g] /V from the tables, Wf $wf_table um; on the steering bench at tt, 27 C," \
        "equal margins at Wf [format %.4f $x] um, chosen $wfin um; tail refined to $wftail um." \
        [format "Bench at the chosen sizes: tail %.3f uA, gain %.4f, steer90 %.2f mV." \
            [dict get $final itail_ua] [dict get $final gain] [dict get $final v90_mv]] \
        "Each device's id and gm are the engine's at the condition 'at'."]
    puts [format "pair: tail %.3f uA, gain %.4f, steer90 %.2f mV at tt (schematic)" \
        [dict get $final itail_ua] [dict get $final gain] [dict get $final v90_mv]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main msg]} {
        puts stderr "pair size: $msg"
        exit 1
    }
}
