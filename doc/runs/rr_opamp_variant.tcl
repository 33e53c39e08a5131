# rr_opamp with one change, to build/runs/rr_opamp_VARIANT/rr_opamp.spice (signoff sim signoff/rr_opamp.toml -D netlist=FOLDER).
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs

namespace eval variant {
    variable root $::root

    # Each variant: the bypass capacitors dropped from the committed
    # netlist, or the block sized again by size.tcl with settings of
    # currents.tcl changed. resized changes none and gives the committed
    # netlist back. The others are sized from before_tail, the settings of
    # the sizing before the n-pair's tail was set in its window, on which
    # they were run, unless marked committed.
    variable before_tail {ntail_ratio 0.94253 nin_gmid 28 nin_fingers 4 follower_finger 9 miller_side 23}
    variable variants {
        resized {currents {}}
        before_tail {currents {}}
        no_bypass {drop {ncas_bypass pcas_bypass vbn_bypass vbp_bypass}}
        psource_l4 {currents {lpsource 4}}
        nsink_l1 {currents {lsink 1}}
        classab_l0.25 {currents {lab 0.25}}
        classab_l0.5 {currents {lab 0.5}}
        sinks_l8 {currents {lsink 8 sink_gmid 15 sink_vds 0.15 lncas_ref 16}}
        sinks_l8_gm18 {currents {lsink 8 sink_gmid 18 sink_vds 0.12 lncas_ref 16}}
        sinks_l12 {currents {lsink 12 sink_gmid 15 sink_vds 0.15 lncas_ref 16}}
        sources_l4 {currents {lpsource 4 wpbias 20 source_fingers 5}}
        sources_l8 {currents {lpsource 8}}
        sinks_l8_sources_l4 {currents {lsink 8 sink_gmid 15 sink_vds 0.15 lncas_ref 16 lpsource 4 wpbias 20 source_fingers 5}}
        committed_sinks_l8 {committed 1 currents {lsink 8 sink_gmid 15 sink_vds 0.15 lncas_ref 16}}
        committed_sinks_l12 {committed 1 currents {lsink 12 sink_gmid 15 sink_vds 0.15 lncas_ref 16}}
    }
}

proc variant::contents {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

proc variant::write {path text} {
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
}

# The committed netlist less the named instances, each finger of a device included.
proc variant::drop {names} {
    variable root
    set lines [split [contents [file join $root blocks rr_opamp rr_opamp.spice]] \n]
    set kept {}
    set gone {}
    foreach line [lrange $lines 1 end] {
        set inst [lindex [split $line] 0]
        set hit 0
        foreach n $names {
            if {[regexp "^X${n}(_\[0-9\]+)?\$" $inst]} { set hit 1; lappend gone $n }
        }
        if {!$hit} { lappend kept $line }
    }
    foreach n $names {
        if {$n ni $gone} { error "the committed netlist has no instance $n" }
    }
    return [join $kept \n]
}

# size.tcl sized again with some settings of currents.tcl changed, into
# sizes; returns the netlist of that sizing. size.tcl reads currents.tcl
# itself, so the settings are changed in a child interpreter just after
# that file is read.
proc variant::resize {settings sizes} {
    variable root
    set i [interp create]
    try {
        $i eval [list set settings $settings]
        $i eval {set changed 0}
        $i eval {
            rename source source_file
            proc source {args} {
                set r [uplevel 1 [list source_file {*}$args]]
                if {[file tail [lindex $args end]] eq "currents.tcl"} {
                    foreach {name value} $::settings {
                        if {![info exists ::$name]} { error "currents.tcl sets no $name" }
                        set ::$name $value
                    }
                    set ::changed 1
                }
                return $r
            }
        }
        $i eval [list source [file join $root blocks rr_opamp size.tcl]]
        # A size.tcl that read its currents another way would give the committed sizing under a variant's name.
        if {![$i eval {set changed}]} { error "size.tcl read no currents.tcl through source, so no setting was changed" }
        $i eval [list main $sizes]
    } finally { interp delete $i }
    set blk [brs::block::load [file join $root blocks rr_opamp] $sizes]
    return [brs::netlist::subckt $blk cell]
}

proc variant::main {name} {
    variable root
    variable variants
    variable before_tail
    if {![dict exists $variants $name]} { error "no variant '$name' (the variants are [join [dict keys $variants] {, }])" }
    set dir [file join $root build runs rr_opamp_$name]
    file mkdir $dir
    set how [dict get $variants $name]
    if {[dict exists $how drop]} {
        set body [drop [dict get $how drop]]
        set change "less [join [dict get $how drop] {, }]"
    } else {
        set settings [dict get $how currents]
        if {$name ne "resized" && ![dict exists $how committed]} { set settings [concat $before_tail $settings] }
        set sizes [file join $dir sizes.tcl]
        set body [resize $settings $sizes]
        set change "sized again by blocks/rr_opamp/size.tcl"
        if {[llength $settings]} { append change " with [join [lmap {k v} $settings {string cat "$k $v"}] {, }]" }
        set lines [split [contents $sizes] \n]
        write $sizes [join [linsert [lrange $lines 1 end] 0 "# Generated by doc/runs/rr_opamp_variant.tcl $name, $change; do not edit."] \n]
    }
    set path [file join $dir rr_opamp.spice]
    write $path "* Generated by doc/runs/rr_opamp_variant.tcl $name from blocks/rr_opamp, $change; do not edit.\n[string trimright $body \n]\n"
    puts "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh doc/runs/rr_opamp_variant.tcl VARIANT"; exit 2 }
    cd $root
    if {[catch {variant::main [lindex $argv 0]} msg]} { puts stderr "rr_opamp variant: $msg"; exit 1 }
}
