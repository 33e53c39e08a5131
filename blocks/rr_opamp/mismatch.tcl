#!/usr/bin/env tclsh
# rr_opamp: sigma of each matched group's gate-voltage mismatch, from the kit's Monte Carlo models.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root blocks rr_opamp budget.tcl]

namespace eval mismatch {
    variable out [file join $::root build mismatch rr_opamp]
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    variable vcms {0.1 0.9 1.7}
    # Group, its two devices, and the device whose gm or gds carries its
    # mismatch to the legs (the cascodes' through the conductance beneath).
    variable groups {
        p_pair     {devices {pin_plus pin_minus}           input p}
        n_pair     {devices {nin_plus nin_minus}           input n}
        n_sinks    {devices {nsink_plus nsink_minus}       gm nsink_plus}
        p_sources  {devices {psource_plus psource_minus}   gm psource_plus}
        n_cascodes {devices {ncascode_plus ncascode_minus} gds nsink_plus}
        p_cascodes {devices {pcascode_plus pcascode_minus} gds psource_plus}
    }
}

# A group's bench condition from sizes.tcl and the intent of size.tcl:
# {model wf nf l id vds vsb}. Both devices must be alike.
proc mismatch::condition {group} {
    variable groups
    set out {}
    foreach dev [dict get $groups $group devices] {
        set i [dict get $headroom::intent $dev]
        set c [list model [budget::size $dev model] wf [budget::size $dev wf] nf [budget::size $dev nf] \
            l [budget::size $dev l] id [budget::size $dev id] vds [dict get $i vds] vsb [dict get $i vsb]]
        if {$out ne "" && $c ne $out} { error "mismatch: the devices of $group differ: {$out} and {$c}" }
        set out $c
    }
    return $out
}

# One group at one corner: {T {dvgs sigma mean} ...} and the seconds it took.
proc mismatch::run {group corner samples seed} {
    variable out
    variable temps
    set c [condition $group]
    dict with c {}
    set start [clock milliseconds]
    set rundir [file join $out samples_${samples}_seed_$seed ${group}_$corner]
    set r [brs::mismatch::run $rundir $model $corner $temps $wf $nf $l $id $vds $vsb $samples $seed]
    return [list $r [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# The input-referred term of a group at one point, sigma times
# gm_k / gm_in. A pair's gm_k is its share of gm_in, and a cascode's is the
# conductance at its source, which turns the shift of its source into current.
proc mismatch::factor {group corner temp inputs} {
    variable groups
    set g [dict get $groups $group]
    set gm_in [expr {[dict get $inputs gm_p] + [dict get $inputs gm_n]}]
    if {$gm_in <= 0} { error "mismatch: no input pair conducts at $corner, $temp C" }
    if {[dict exists $g input]} { return [expr {[dict get $inputs gm_[dict get $g input]] / $gm_in}] }
    if {[dict exists $g gm]} {
        set dev [dict get $g gm]
        return [expr {[dict get [budget::dev $corner $temp $dev [list id [current $dev $inputs]]] gm] / $gm_in}]
    }
    set pair [expr {$group eq "n_cascodes" ? "gds_p" : "gds_n"}]
    # The sink's gds at its sized current: read at the common mode's current
    # it gives 0.49 mV at tt, 27 C, VCM 0.1 V, where the sensitivity run
    # measures 0.32 mV, and at the sized current 0.32 mV.
    set gds [expr {[dict get [budget::dev $corner $temp [dict get $g gds]] gds] + [dict get $inputs $pair]}]
    return [expr {$gds / $gm_in}]
}

# A summing device's current at the common mode of inputs: a source
# carries its sized current, and a sink that less the n-pair's half plus
# the p-pair's half, which both fold into it.
proc mismatch::current {dev inputs} {
    set source [budget::size psource_plus id]
    switch -- $dev {
        psource_plus { return $source }
        nsink_plus { return [expr {$source - [dict get $inputs in] / 2 + [dict get $inputs ip] / 2}] }
    }
    error "mismatch: no current rule for $dev"
}

proc mismatch::mv {v} { format %.3f [expr {1e3 * $v}] }

proc mismatch::usage {} {
    return "usage: mismatch.tcl \[--samples N\] \[--seed N\] \[--corners C,C\] \[--groups G,G\] \[SIZES\]"
}

proc mismatch::options {argv} {
    variable corners
    variable groups
    set o [dict create samples 40 seed 1 corners $corners groups [dict keys $groups] sizes {}]
    set seen {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        if {![string match --* $a]} {
            if {[dict get $o sizes] ne ""} { error "mismatch: a second sizes file '$a'\n[usage]" }
            dict set o sizes $a
            continue
        }
        set key [string range $a 2 end]
        if {$key ni {samples seed corners groups}} { error "mismatch: unknown option $a\n[usage]" }
        if {$key in $seen} { error "mismatch: option $a given twice\n[usage]" }
        if {![llength $argv]} { error "mismatch: option $a has no value\n[usage]" }
        lappend seen $key
        set argv [lassign $argv v]
        if {$key in {corners groups}} { set v [split $v ,] }
        dict set o $key $v
    }
    foreach key {corners groups} {
        if {![llength [dict get $o $key]]} { error "mismatch: no $key to run\n[usage]" }
    }
    foreach c [dict get $o corners] {
        if {$c ni $corners} { error "mismatch: unknown corner '$c' ([join $corners {, }])" }
    }
    foreach g [dict get $o groups] {
        if {![dict exists $groups $g]} { error "mismatch: unknown group '$g' ([join [dict keys $groups] {, }])" }
    }
    return $o
}

proc mismatch::main {argv} {
    variable temps
    variable vcms
    set o [options $argv]
    headroom::load [dict get $o sizes]
    set samples [dict get $o samples]
    set seed [dict get $o seed]
    set corners [dict get $o corners]
    set chosen [dict get $o groups]
    set command [list tclsh blocks/rr_opamp/mismatch.tcl {*}$argv]
    foreach key {samples seed} {
        if {"--$key" ni $argv} { lappend command --$key [dict get $o $key] }
    }

    # Benches
    set sigma {}
    foreach group $chosen {
        foreach corner $corners {
            lassign [run $group $corner $samples $seed] r seconds
            puts stderr [format "%s %s: %d samples at %s C in %.1f s" $group $corner $samples [join $temps {, }] $seconds]
            foreach t $temps { dict set sigma $group $corner $t [dict get $r $t sigma] }
        }
    }

    puts "Run: $command"
    puts ""
    puts "| Group | Devices | Finger (um) | Fingers | L (um) | ID (uA) | VDS (V) | VSB (V) |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach group $chosen {
        set c [condition $group]
        dict with c {}
        puts [format "| %s | %s | %s | %s | %s | %.3f | %s | %s |" $group [join [dict get $::mismatch::groups $group devices] ", "] \
            $wf $nf $l [expr {1e6 * $id}] $vds $vsb]
    }
    puts ""
    puts "Each device is held at its sized ID and at the VDS and VSB of its intent in size.tcl. A diode's drain would be on its gate."
    puts "Every group and corner draws from seed $seed, so the corners and temperatures differ by the devices, not by the draw."

    puts ""
    puts "sigma of dVGS in mV, $samples pairs, seed $seed"
    puts ""
    puts "| Corner | Temperature (C) | [join $chosen { | }] |"
    puts "|---|---|[string repeat ---| [llength $chosen]]"
    foreach corner $corners {
        foreach t $temps {
            puts "| $corner | $t | [join [lmap g $chosen { mv [dict get $sigma $g $corner $t] }] { | }] |"
        }
    }
    foreach {name at} {least 0 greatest 1} {
        set cells [lmap g $chosen {
            set items {}
            foreach corner $corners { foreach t $temps { lappend items [list [dict get $sigma $g $corner $t] "$corner $t"] } }
            lassign [lindex [brs::mismatch::extremes $items] $at] v where
            string cat [mv $v] " ($where)"
        }]
        puts "| $name | | [join $cells { | }] |"
    }

    # Referred to the input
    puts ""
    puts "Referred to the input, mV: sigma times gm_k / gm_in from the tables, terms at VCM 0.1 V and their root sum of squares at each VCM"
    puts ""
    puts "| Corner | Temperature (C) | [join $chosen { | }] | [join [lmap v $vcms {string cat "total at $v V"}] { | }] |"
    puts "|---|---|[string repeat ---| [expr {[llength $chosen] + [llength $vcms]}]]"
    foreach corner $corners {
        foreach t $temps {
            set totals {}
            set terms {}
            foreach v $vcms {
                set inputs [budget::inputs $corner $t $v]
                set sum 0.0
                foreach g $chosen {
                    set term [expr {[factor $g $corner $t $inputs] * [dict get $sigma $g $corner $t]}]
                    set sum [expr {$sum + $term ** 2}]
                    if {$v == [lindex $vcms 0]} { lappend terms [mv $term] }
                }
                lappend totals [mv [expr {sqrt($sum)}]]
            }
            puts "| $corner | $t | [join $terms { | }] | [join $totals { | }] |"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} msg]} {
        puts stderr "rr_opamp mismatch: $msg"
        exit 1
    }
}
