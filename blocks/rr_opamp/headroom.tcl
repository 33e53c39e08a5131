#!/usr/bin/env tclsh
# rr_opamp: the headroom of every branch at five processes and three temperatures, from the tables.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs

namespace eval headroom {
    variable root $::root
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    variable limit 1.7
    variable sizes {}
    variable intent {}
}

# Thermal voltage at temp degC
proc headroom::ut {temp} {
    expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}
}

# The block as brs::block::load reads it, from the given sizes file, each
# device with a positive sizing-time current, and the intent of size.tcl.
# size.tcl runs in an interpreter of its own, which does not size anything
# because it is not the main script there.
proc headroom::load {{path {}}} {
    variable root
    variable sizes
    variable intent
    set blk [brs::block::load [file join $root blocks rr_opamp] $path]
    set i [interp create]
    try {
        $i eval [list source [file join $root blocks rr_opamp size.tcl]]
        set intent [$i eval {set intent}]
    } finally { interp delete $i }
    dict for {dev d} [dict get $blk devices] {
        if {![dict exists $d id] || ![brs::isnum [dict get $d id]] || [dict get $d id] <= 0} {
            error "headroom: $dev has no positive sizing-time id"
        }
        if {![dict exists $intent $dev]} { error "headroom: $dev is a device of topology.tcl but not of size.tcl" }
    }
    set sizes [dict merge [dict get $blk devices] [dict get $blk capacitors]]
}

proc headroom::size {dev key} {
    variable sizes
    if {![dict exists $sizes $dev]} { error "headroom: no device $dev in the sizes" }
    return [dict get $sizes $dev $key]
}

# A device's figures at its sized Wf, nf and L, at corner and temp: by
# default at its sized current, as a diode where its intent says so, else at
# its intent VDS and VSB; opts may give id, vds and vsb in their place.
proc headroom::device {corner temp dev {opts {}}} {
    variable intent
    if {![dict exists $intent $dev]} { error "headroom: no intent for $dev" }
    set i [dict get $intent $dev]
    set o [dict merge [dict create id [size $dev id] vds [dict get $i vds] vsb [dict get $i vsb]] $opts]
    dict with o {}
    set args [list [size $dev model] $corner $temp [size $dev l] $id]
    if {$vds eq "diode"} {
        return [brs::sizer::diode {*}$args [size $dev wf] [size $dev nf] $vsb]
    }
    return [brs::sizer::bias {*}$args $vsb $vds [size $dev wf] [size $dev nf]]
}

proc headroom::figures {corner temp dev {vsb {}}} {
    device $corner $temp $dev [expr {$vsb eq "" ? {} : [list vsb $vsb]}]
}

proc headroom::vgs {corner temp dev {vsb {}}} {
    dict get [figures $corner $temp $dev $vsb] vgs
}

# Saturation voltage: the larger of 4 UT and 2/(gm/ID)
proc headroom::vsat {corner temp dev} {
    set gmid [dict get [figures $corner $temp $dev] gmid]
    expr {max(4 * [ut $temp], 2.0 / $gmid)}
}

# v = f(v) for a VGS whose VSB hangs on it, at most 40 passes.
proc headroom::settle {script start what} {
    set v $start
    for {set i 0} {$i < 40} {incr i} {
        set next [{*}$script $v]
        if {abs($next - $v) < 1e-6} { return $next }
        set v $next
    }
    error "headroom: $what does not settle in 40 passes"
}

proc headroom::nin_vgs {corner temp vcm v} { vgs $corner $temp nin_plus [expr {$vcm - $v}] }
proc headroom::foldn {corner temp dev v} { expr {[vgs $corner $temp ncas_ref] - [vgs $corner $temp $dev $v]} }
proc headroom::pfold {corner temp v} { expr {[vgs $corner $temp pcas_ref] - [vgs $corner $temp pcascode_plus $v]} }

# The hand-over's common mode: the switch's gate, where the switch and the
# pair, at one finger width and current density, share the p tail.
proc headroom::handover {corner temp} { vgs $corner $temp switch_ref }

# Each row as {name label need avail}, need and avail lists of {term volts};
# an empty avail is the rails less the spare.
proc headroom::rows {corner temp} {
    foreach d {bias_diode pbias_diode switch_ref pcas_ref ncas_ref vbn_ref_lower vbp_ref_out
               vbp_ref_follower switch_diode pin_plus switch out_p out_n follower nsink_minus} {
        set V($d) [vgs $corner $temp $d]
    }
    foreach d {pbias_sink switch_source pcas_sink ncas_source vbn_source vbp_sink_a vbp_sink vbp_source_b
               ptail ntail pin_plus switch nin_plus nsink_plus nsink_minus psource_plus psource_minus
               pcascode_plus pcascode_minus ncascode_plus ncascode_minus float_n classab_n classab_p
               follower_sink out_p out_n} {
        set S($d) [vsat $corner $temp $d]
    }
    set V(vbn_ref_upper) [vgs $corner $temp vbn_ref_upper $V(vbn_ref_lower)]
    set V(vbp_ref_upper) [vgs $corner $temp vbp_ref_upper [expr {$V(vbp_ref_out) - $V(vbp_ref_follower)}]]
    set nin_high [settle [list nin_vgs $corner $temp 1.7] 0.6 "VGS of nin_plus at VCM 1.7 V"]
    set vcm [handover $corner $temp]
    # Start no higher than vswitch: hot at ff it sits below 0.6 V, and a start
    # above it asks the tables for a VSB below 0.
    set nin_mid [settle [list nin_vgs $corner $temp $vcm] [expr {min(0.6, $vcm)}] "VGS of nin_plus at VCM [format %.3f $vcm] V"]
    set foldn1 [settle [list foldn $corner $temp ncascode_minus] 0.2 "foldn1"]
    set foldn2 [settle [list foldn $corner $temp ncascode_plus] 0.2 "foldn2"]
    set foldp2 [settle [list pfold $corner $temp] 0.2 "foldp2"]
    set cab [expr {max($S(classab_n), $S(classab_p))}]

    set r {}
    lappend r [list reference "the reference into bias_diode" [list [list VGS(bias_diode) $V(bias_diode)]] {}]
    lappend r [list pbias "pbias_diode over pbias_sink" \
        [list [list VSG(pbias_diode) $V(pbias_diode)] [list Vsat(pbias_sink) $S(pbias_sink)]] {}]
    lappend r [list switch_gate "switch_source over switch_ref" \
        [list [list Vsat(switch_source) $S(switch_source)] [list VGS(switch_ref) $V(switch_ref)]] {}]
    lappend r [list pcas "pcas_ref over pcas_sink" \
        [list [list VSG(pcas_ref) $V(pcas_ref)] [list Vsat(pcas_sink) $S(pcas_sink)]] {}]
    lappend r [list ncas "ncas_source over ncas_ref" \
        [list [list Vsat(ncas_source) $S(ncas_source)] [list VGS(ncas_ref) $V(ncas_ref)]] {}]
    lappend r [list vbn "vbn_source over two NMOS diodes" \
        [list [list Vsat(vbn_source) $S(vbn_source)] [list VGS(vbn_ref_upper) $V(vbn_ref_upper)] \
              [list VGS(vbn_ref_lower) $V(vbn_ref_lower)]] {}]
    lappend r [list vbp_out "vbp_ref_out over vbp_sink_a" \
        [list [list VSG(vbp_ref_out) $V(vbp_ref_out)] [list Vsat(vbp_sink_a) $S(vbp_sink_a)]] {}]
    lappend r [list vbp_chain "the vbp chain over vbp_sink" \
        [list [list VSG(vbp_ref_out) $V(vbp_ref_out)] [list -VGS(vbp_ref_follower) [expr {-$V(vbp_ref_follower)}]] \
              [list VSG(vbp_ref_upper) $V(vbp_ref_upper)] [list Vsat(vbp_sink) $S(vbp_sink)]] {}]
    lappend r [list vbp_source "vbp_source_b into refb" \
        [list [list Vsat(vbp_source_b) $S(vbp_source_b)] [list VGS(vbp_ref_follower) $V(vbp_ref_follower)]] \
        [list [list VSG(vbp_ref_out) $V(vbp_ref_out)]]]
    lappend r [list p_pair "p-pair at VCM 0.1 V" \
        [list [list Vsat(ptail) $S(ptail)] [list VSG(pin_plus) $V(pin_plus)]] {}]
    lappend r [list n_pair "n-pair at VCM 1.7 V" \
        [list [list VGS(nin_plus) $nin_high] [list Vsat(ntail) $S(ntail)]] {}]
    lappend r [list input_stage "input stage at the hand-over, VCM at vswitch" \
        [list [list VGS(nin_plus) $nin_mid] [list VSG(pin_plus) $V(pin_plus)] \
              [list Vsat(ptail) $S(ptail)] [list Vsat(ntail) $S(ntail)]] {}]
    lappend r [list switch_steer "ptail with the switch steering" \
        [list [list Vsat(ptail) $S(ptail)] [list VSG(switch) $V(switch)] [list VGS(switch_ref) $V(switch_ref)]] {}]
    lappend r [list switch_diode "ptail and the switch into switch_diode" \
        [list [list Vsat(ptail) $S(ptail)] [list Vsat(switch) $S(switch)] [list VGS(switch_diode) $V(switch_diode)]] {}]
    lappend r [list p_fold "p-pair into nsink_plus" \
        [list [list Vsat(ptail) $S(ptail)] [list Vsat(pin_plus) $S(pin_plus)] [list Vsat(nsink_plus) $S(nsink_plus)]] {}]
    lappend r [list n_fold "psource_plus into the n-pair" \
        [list [list Vsat(psource_plus) $S(psource_plus)] [list Vsat(nin_plus) $S(nin_plus)] [list Vsat(ntail) $S(ntail)]] {}]
    lappend r [list leg1 "leg 1 over lower" \
        [list [list Vsat(psource_minus) $S(psource_minus)] [list Vsat(pcascode_minus) $S(pcascode_minus)] \
              [list Vsat(float_n) $S(float_n)] [list VGS(nsink_minus) $V(nsink_minus)]] {}]
    lappend r [list ncas_place "foldn1 over nsink_minus" \
        [list [list Vsat(nsink_minus) $S(nsink_minus)]] [list [list foldn1 $foldn1]]]
    lappend r [list lv_cascode "low-voltage cascode under lower" \
        [list [list foldn1 $foldn1] [list Vsat(ncascode_minus) $S(ncascode_minus)]] \
        [list [list VGS(nsink_minus) $V(nsink_minus)]]]
    lappend r [list under_gaten "the n sinks and n cascodes under gaten" \
        [list [list VDS(nsink_plus) $foldn2] [list Vsat(ncascode_plus) $S(ncascode_plus)]] \
        [list [list VGS(out_n) $V(out_n)]]]
    lappend r [list pcas_place "psource_plus under pcascode_plus" \
        [list [list Vsat(psource_plus) $S(psource_plus)]] [list [list VSD(psource_plus) $foldp2]]]
    lappend r [list above_gatea "the p sources and p cascodes above gatea" \
        [list [list VSD(psource_plus) $foldp2] [list Vsat(pcascode_plus) $S(pcascode_plus)]] \
        [list [list VSG(out_p) $V(out_p)] [list -VGS(follower) [expr {-$V(follower)}]]]]
    lappend r [list classab "class-AB cell between gatea and gaten" \
        [list [list VSG(out_p) $V(out_p)] [list -VGS(follower) [expr {-$V(follower)}]] \
              [list Vsat(classab) $cab] [list VGS(out_n) $V(out_n)]] {}]
    lappend r [list follower "gatep over follower_sink" \
        [list [list VSG(out_p) $V(out_p)] [list Vsat(follower_sink) $S(follower_sink)]] {}]
    lappend r [list output "output devices" \
        [list [list Vsat(out_p) $S(out_p)] [list Vsat(out_n) $S(out_n)]] {}]
    return $r
}

proc headroom::total {terms} {
    set s 0.0
    foreach t $terms { set s [expr {$s + [lindex $t 1]}] }
    return $s
}

# Sum, avail and spare of one row as rows gives it.
proc headroom::judge {row} {
    variable limit
    lassign $row - - need avail
    set a [expr {$avail eq "" ? $limit : [total $avail]}]
    set s [total $need]
    return [dict create sum $s avail $a spare [expr {$a - $s}] need $need]
}

# One row at one corner and temperature: {sum avail spare need}.
proc headroom::branch {name corner temp} {
    foreach r [rows $corner $temp] {
        if {[lindex $r 0] eq $name} { return [judge $r] }
    }
    error "headroom: no branch '$name'"
}

# A sum against the rails less the spare, or against avail where given.
proc headroom::cell {sum avail} {
    variable limit
    set lim [expr {$avail eq "" ? $limit : $avail}]
    if {$avail eq ""} {
        set c [format %.3f $sum]
    } else {
        set c [format "%.3f of %.3f" $sum $avail]
    }
    if {$sum > $lim} { append c " **miss**" }
    return $c
}

# The least spare over points, each {corner temp spare}, as {spare points
# missed}. Every point whose spare prints as the least's to the mV is named
# with it, and missed counts the points below zero.
proc headroom::least {points} {
    if {![llength $points]} { error "headroom: no points to take the least spare of" }
    set low {}
    set missed 0
    foreach p $points {
        if {[llength $p] != 3} { error "headroom: point '$p' is not {corner temp spare}" }
        lassign $p c t s
        if {![brs::isnum $s]} { error "headroom: spare '$s' at $c, $t C is not a number" }
        if {$low eq "" || $s < $low} { set low $s }
        if {$s < 0} { incr missed }
    }
    set shown [format %.3f $low]
    set at {}
    foreach p $points {
        lassign $p c t s
        if {[format %.3f $s] eq $shown} { lappend at [list $c $t] }
    }
    return [list $low $at $missed]
}

# Points as the note writes them: processes grouped by temperature.
proc headroom::where {at} {
    set by {}
    foreach p $at { dict lappend by [lindex $p 1] [lindex $p 0] }
    set parts {}
    dict for {t cs} $by { lappend parts "[andjoin $cs], $t \u00b0C" }
    andjoin $parts
}

proc headroom::andjoin {items} {
    if {[llength $items] < 2} { return [lindex $items 0] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc headroom::rule {need avail} {
    variable limit
    set rule [join [lmap t $need {lindex $t 0}] " + "]
    if {$avail ne ""} {
        append rule " against [join [lmap t $avail {lindex $t 0}] { + }]"
    } else {
        append rule " against [format %.1f $limit] V"
    }
    regsub -all {\+ -} $rule {- } rule
    return $rule
}

# Every row at every process and temperature: name -> {label rule grid},
# the grid a dict of "corner temp" -> judge.
proc headroom::grid {} {
    variable corners
    variable temps
    set out {}
    foreach c $corners {
        foreach t $temps {
            if {[catch {rows $c $t} rs]} { error "at $c, $t C: $rs" }
            foreach r $rs {
                lassign $r name label need avail
                if {![dict exists $out $name]} {
                    dict set out $name [dict create label $label rule [rule $need $avail] given [llength $avail] grid {}]
                }
                dict set out $name grid [list $c $t] [judge $r]
            }
        }
    }
    return $out
}

# The cells of one row over its points: least spare, where, points missed.
proc headroom::summary {points} {
    lassign [least $points] low at missed
    set spare [format %.3f $low]
    if {$low < 0} { append spare " **miss**" }
    list $spare [where $at] [expr {$missed ? "$missed of [llength $points]" : "none"}]
}

# The table of every row.
proc headroom::table {g} {
    set out [list "| Row | Branch | Sum | Least spare (V) | Point | Points missed |" "|---|---|---|---|---|---|"]
    dict for {name r} $g {
        set points [lmap {k j} [dict get $r grid] { list {*}$k [dict get $j spare] }]
        lappend out "| `$name` | [dict get $r label] | [dict get $r rule] | [join [summary $points] { | }] |"
    }
    return [join $out \n]
}

# One row at every point, temperatures down and processes across.
proc headroom::grid_table {g name} {
    variable corners
    variable temps
    if {![dict exists $g $name]} { error "headroom: no row '$name'; the rows are [join [dict keys $g] {, }]" }
    set r [dict get $g $name]
    set out [list "Row `$name`, [dict get $r label], [dict get $r rule], at each process and temperature" "" \
        "| \u00b0C | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"]
    foreach t $temps {
        set cells {}
        foreach c $corners {
            set j [dict get $r grid [list $c $t]]
            set a [expr {[dict get $r given] ? [dict get $j avail] : ""}]
            lappend cells [cell [dict get $j sum] $a]
        }
        lappend out "| $t | [join $cells { | }] |"
    }
    return [join $out \n]
}

# The review's probe: W 40, L 1 at 0.5 uA, -40 C, the n device's source at 0.3 V.
proc headroom::probe {} {
    set temp -40
    set n {}; set p {}
    foreach c {tt ss ff sf fs} {
        lappend n [dict get [brs::sizer::bias nfet_01v8 $c $temp 1 0.5e-6 0.3 0.9 40 1] vgs]
        lappend p [dict get [brs::sizer::bias pfet_01v8 $c $temp 1 0.5e-6 0 0.9 40 1] vgs]
    }
    set n [lsort -real $n]; set p [lsort -real $p]
    format "probe W 40 L 1 at 0.5 uA, VDS 0.9 V, %d C, tt ss ff sf fs: VGS,n %.3f to %.3f V at VSB 0.3 V, VSG,p %.3f to %.3f V" \
        $temp [lindex $n 0] [lindex $n end] [lindex $p 0] [lindex $p end]
}

proc headroom::main {argv} {
    variable temps
    set usage "usage: headroom.tcl \[--grid=ROW ...\] \[SIZES\]"
    set sizes {}
    set rows {}
    foreach a $argv {
        if {[regexp {^--grid=(\w+)$} $a -> name]} { lappend rows $name; continue }
        if {$sizes ne "" || [string match -* $a]} { error $usage }
        set sizes $a
    }
    load $sizes
    set g [grid]
    if {[llength $rows]} {
        foreach name $rows { lappend out [grid_table $g $name] }
        puts [join $out \n\n]
        return
    }
    puts [table $g]
    puts ""
    set u [lmap t $temps { format "%.1f mV at %d C" [expr {4000 * [ut $t]}] $t }]
    puts "Vsat is the larger of 4 UT ([join $u {, }]) and 2/(gm/ID)."
    puts [probe]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {headroom::main $argv} msg]} {
        puts stderr "rr_opamp headroom: $msg"
        exit 1
    }
}
