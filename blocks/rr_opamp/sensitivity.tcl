#!/usr/bin/env tclsh
# rr_opamp: the offset budget's gm ratios measured on the follower, against signoff's offset_sigma.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs
package require csv

namespace eval sensitivity {
    variable root $::root
    variable block [file join $::root blocks rr_opamp]
    variable bench [file join $::root blocks rr_opamp benches offset.sp]
    variable out [file join $::root build sensitivity rr_opamp]
    variable corner tt
    variable temp 27
    variable vdd 1.8
    variable vcms {0.1 0.9 1.7}
    variable samples 40
    variable limit 0.25
    variable samples_sigma 40
    variable seed 1
    # The matched groups, named as in blocks/rr_opamp/mismatch.tcl: the
    # device whose S enters the sum, and its partner.
    variable groups {
        p_pair      {pin_plus pin_minus}
        n_pair      {nin_plus nin_minus}
        n_sinks     {nsink_plus nsink_minus}
        p_sources   {psource_plus psource_minus}
        p_cascodes  {pcascode_plus pcascode_minus}
        n_cascodes  {ncascode_plus ncascode_minus}
    }
}

# The block and its committed netlist, which must be that of sizes.tcl.
proc sensitivity::load {} {
    variable block
    set blk [brs::block::load $block]
    set path [file join $block rr_opamp.spice]
    if {[string first [brs::netlist::subckt $blk cell] [brs::sensitivity::read_text $path]] < 0} {
        error "sensitivity: $path is not the netlist of sizes.tcl (make schematics)"
    }
    return [list $blk $path]
}

# The kit's sigma of one device's threshold, in mV: its model's delvto read
# at AGAUSS 1 less at 0, every corner term at 0, W and L in um. The nf
# fingers draw apart, and their mean has the sigma of one finger at mult nf.
# This is the sigma that brs::mismatch estimates from its samples.
proc sensitivity::kit_sigma {model wf l nf} {
    variable delvto
    if {![info exists delvto($model)]} { set delvto($model) [kit_delvto $model] }
    lassign $delvto($model) mm e
    set values [dict create l [expr {double($l)}] w [expr {double($wf)}] mult [expr {double($nf)}] \
        mismatch_factor 1.0 MC_MM_SWITCH 1.0 sw_mm_vth0_$model $mm]
    set e [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $e {[value {&}]}]
    set at {}
    foreach z {1.0 0.0} {
        dict set values agauss_z $z
        lappend at [expr [subst -nobackslashes -novariables $e]]
    }
    return [expr {1e3 * ([lindex $at 0] - [lindex $at 1])}]
}

# A model's mismatch coefficient and its delvto, with swx_vth written out
# and its one AGAUSS draw named agauss_z: {mm expression}.
proc sensitivity::kit_delvto {model} {
    set dir [file join [file dirname [brs::spice::kitlib]] continuous]
    set global [brs::sensitivity::read_text [file join $dir models_global.spice]]
    if {![regexp "sw_mm_vth0_$model\\s*=\\s*(\\S+)" $global -> mm] || ![brs::isnum $mm]} {
        error "sensitivity: the kit's models_global.spice has no sw_mm_vth0_$model"
    }
    set body {}; set in 0
    foreach line [split [brs::sensitivity::read_text [file join $dir models_fet.spice]] \n] {
        set w [regexp -inline -all {\S+} $line]
        if {!$in} {
            if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $model} { set in 1 }
            continue
        }
        if {[string tolower [lindex $w 0]] eq ".ends"} break
        if {[string index [lindex $w 0] 0] ne "*"} { lappend body $line }
    }
    if {!$in} { error "sensitivity: the kit's models_fet.spice has no subcircuit $model" }
    set body [regsub -all {\n\+} [join $body \n] " "]
    foreach k {swx_vth delvto} {
        if {[regexp "(?:^|\\s)$k\\s*=\\s*\\{(\[^\}\]*)\\}" $body -> x]} { set expr($k) $x }
    }
    if {![info exists expr(delvto)]} { error "sensitivity: $model in the kit has no delvto" }
    set e $expr(delvto)
    if {[info exists expr(swx_vth)]} { set e [string map [list swx_vth "($expr(swx_vth))"] $e] }
    if {[regsub -all {AGAUSS\(0,1\.0,1\)} $e agauss_z e] != 1} {
        error "sensitivity: the delvto of $model does not hold one AGAUSS(0,1.0,1): $expr(delvto)"
    }
    return [list $mm $e]
}

# A name in a delvto expression: sqrt stays, a size, switch or draw takes
# its value, any other parameter is a corner term and is 0.
proc sensitivity::value {name} {
    upvar values values
    if {$name eq "sqrt"} { return sqrt }
    if {[dict exists $values $name]} { return [dict get $values $name] }
    if {![string match sw_* $name]} { error "sensitivity: the kit's delvto holds '$name', which is no corner term" }
    return 0.0
}

# The kit's sigma of each device of the block, in mV.
proc sensitivity::kit_sigmas {blk} {
    set out {}
    dict for {dev d} [dict get $blk devices] {
        dict set out $dev [kit_sigma [dict get $d model] [dict get $d wf] [dict get $d l] [dict get $d nf]]
    }
    return $out
}

# Sigma of each group's pair difference in mV, from a file of "group mV"
# lines; a group missing, unknown or given twice fails.
proc sensitivity::file_sigmas {path} {
    variable groups
    set out {}
    foreach line [split [brs::sensitivity::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![brs::isnum [lindex $line 1]]} { error "sensitivity: $path: cannot read '$line'" }
        lassign $line g v
        if {![dict exists $groups $g]} { error "sensitivity: $path names the group $g, which is not one of [dict keys $groups]" }
        if {[dict exists $out $g]} { error "sensitivity: $path gives $g twice" }
        dict set out $g $v
    }
    foreach g [dict keys $groups] {
        if {![dict exists $out $g]} { error "sensitivity: $path gives no sigma for $g" }
    }
    return $out
}

# signoff's offset_sigma at the corner, temperature and vcm, from its own
# run: {figure command}. signoff exits 1 on a missed row, so the figure is
# taken from its values.csv, and the folder goes first so that no earlier
# run's file is read.
proc sensitivity::signoff_figure {vcm} {
    variable root; variable out; variable corner; variable temp; variable samples
    set dir [file join $out signoff_vcm$vcm]
    set cmd [list signoff sim signoff/rr_opamp.toml offset --corner $corner --schematic --samples $samples \
        --at temp=$temp --at vcm=$vcm -j 4 --out $dir]
    if {[auto_execok signoff] eq ""} { error "sensitivity: signoff is not on PATH" }
    file delete -force $dir
    set rc [catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $root {*}$cmd 2>@1} log]
    set csv [file join $dir spec values.csv]
    if {![file readable $csv]} { error "sensitivity: [join $cmd] wrote no $csv (exit $rc): [lindex [split $log \n] end]" }
    set where [format "%s temp=%.1f vcm=%s, sigma of %d samples" $corner $temp $vcm $samples]
    return [list [read_figure $csv $where] [join $cmd]]
}

# The one offset_sigma row of a values.csv at where, in mV.
proc sensitivity::read_figure {csv where} {
    set lines [split [string trim [brs::sensitivity::read_text $csv]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "sensitivity: $csv does not open with signoff's header" }
    set hits {}
    foreach line [lrange $lines 1 end] {
        set f [csv::split $line]
        if {[llength $f] != 5} { error "sensitivity: $csv: cannot read '$line'" }
        lassign $f row at value unit
        if {$row eq "offset_sigma" && $at eq $where} { lappend hits [list $value $unit] }
    }
    if {[llength $hits] != 1} { error "sensitivity: $csv holds offset_sigma at '$where' [llength $hits] times, expected once" }
    lassign [lindex $hits 0] value unit
    if {$unit ne "mV" || ![brs::isnum $value] || $value < 0} { error "sensitivity: $csv gives offset_sigma as '$value $unit'" }
    return $value
}

# Sigma of each group's pair difference in mV, by brs::mismatch at the
# corner and temperature, each pair at its condition in
# blocks/rr_opamp/mismatch.tcl.
proc sensitivity::mismatch_sigmas {} {
    variable root; variable out; variable groups; variable corner; variable temp; variable samples_sigma; variable seed
    if {![namespace exists ::brs::mismatch]} { error "sensitivity: brs::mismatch is not in this work tree" }
    uplevel #0 [list source [file join $root blocks rr_opamp mismatch.tcl]]
    headroom::load
    set sigma {}
    foreach g [dict keys $groups] {
        set c [mismatch::condition $g]
        set rundir [file join $out mismatch_$g]
        set r [brs::mismatch::run $rundir [dict get $c model] $corner [list $temp] [dict get $c wf] [dict get $c nf] \
            [dict get $c l] [dict get $c id] [dict get $c vds] [dict get $c vsb] $samples_sigma $seed]
        dict set sigma $g [expr {1e3 * [dict get $r $temp sigma]}]
    }
    return $sigma
}

# From kit, mismatch or a file: {group_sigma device_sigma source}, the
# device's only from the kit.
proc sensitivity::sigmas {from blk} {
    variable groups; variable out; variable samples_sigma; variable seed
    if {$from eq "kit"} {
        set device_sigma [kit_sigmas $blk]
        set sigma {}
        foreach {g pair} $groups {
            lassign [lmap d $pair {dict get $device_sigma $d}] a b
            dict set sigma $g [expr {hypot($a, $b)}]
        }
        return [list $sigma $device_sigma "the kit's threshold mismatch of each device (sw_mm_vth0 through delvto), the pair's difference"]
    }
    if {$from eq "mismatch"} {
        return [list [mismatch_sigmas] {} "brs::mismatch, $samples_sigma pairs, seed $seed (runs [file join $out mismatch_GROUP])"]
    }
    return [list [file_sigmas $from] {} $from]
}

proc sensitivity::usage {} {
    return "usage: tclsh blocks/rr_opamp/sensitivity.tcl --sigma kit|mismatch|FILE \[--samples N\]"
}

# The options: {sigma FROM samples N}, samples as signoff's row has them
# unless given.
proc sensitivity::options {argl} {
    variable samples
    set o [dict create samples $samples]
    foreach {k v} $argl {
        switch -- $k {
            --sigma { dict set o sigma $v }
            --samples {
                if {![string is integer -strict $v] || $v < 2} { error "sensitivity: --samples wants a count of 2 or more, not '$v'" }
                dict set o samples $v
            }
            default { error [usage] }
        }
    }
    if {[llength $argl] % 2 || ![dict exists $o sigma]} { error [usage] }
    return $o
}

proc sensitivity::main {argl} {
    variable groups; variable bench; variable out; variable corner; variable temp; variable vdd; variable vcms; variable limit
    variable samples
    set o [options $argl]
    set from [dict get $o sigma]
    set samples [dict get $o samples]
    lassign [load] blk netlist
    set devs [dict keys [dict get $blk devices]]
    foreach {g pair} $groups {
        foreach d $pair { if {$d ni $devs} { error "sensitivity: the group $g names $d, which the block does not hold" } }
    }

    # Sigma per group and per device
    lassign [sigmas $from $blk] sigma device_sigma source

    # S of every device at each common mode
    set s {}
    foreach vcm $vcms {
        set r [brs::sensitivity::run $netlist $bench $devs -corner $corner -temp $temp -vdd $vdd \
            -params [list vcm $vcm] -output v(out) -step 1e-3 -rundir [file join $out s_vcm$vcm]]
        dict set s $vcm $r
    }
    puts "S per device, the v(out) shift per volt of gate lift, $corner, $temp C, runs [join [lmap v $vcms {dict get $s $v rundir}] {, }]:\n"
    puts "| Device | [join [lmap v $vcms {string cat "VCM $v V"}] { | }] |"
    puts "|---|[string repeat ---| [llength $vcms]]"
    foreach d [lsort $devs] {
        puts "| $d | [join [lmap v $vcms {format %+.4f [dict get $s $v devices $d]}] { | }] |"
    }

    # Groups
    puts "\nGroups, sigma from $source:\n"
    puts "| VCM (V) | Group | S | partner's S | sigma (mV) | S times sigma (mV) |"
    puts "|---|---|---|---|---|---|"
    set rows {}
    foreach vcm $vcms {
        set sv [dict get $s $vcm devices]
        set sum [brs::sensitivity::root_sum $sv [concat {*}[lmap {g pair} $groups {list $g [list [lindex $pair 0] [dict get $sigma $g]]}]]]
        foreach {g pair} $groups {
            puts [format "| %s | %s | %+.4f | %+.4f | %.4f | %.4f |" $vcm $g [dict get $sv [lindex $pair 0]] \
                [dict get $sv [lindex $pair 1]] [dict get $sigma $g] [dict get $sum parts $g part]]
        }
        set every {}
        if {$device_sigma ne ""} {
            set every [dict get [brs::sensitivity::root_sum $sv [concat {*}[lmap d $devs {list $d [list $d [dict get $device_sigma $d]]}]]] total]
        }
        lappend rows [list $vcm [dict get $sum total] $every {*}[signoff_figure $vcm]]
    }

    # Against signoff
    puts "\n| VCM (V) | groups' root sum (mV) | every device's (mV) | signoff (mV) | groups against signoff | within [expr {round($limit * 100)}] % |"
    puts "|---|---|---|---|---|---|"
    set cmds {}
    set outside 0
    foreach r $rows {
        lassign $r vcm total every figure cmd
        lassign [brs::sensitivity::compare $total $figure $limit] ratio within
        puts [format "| %s | %.3f | %s | %.3f | %+.1f %% | %s |" $vcm $total \
            [expr {$every eq "" ? "with --sigma kit" : [format %.3f $every]}] $figure [expr {$ratio * 100}] [expr {$within ? "yes" : "no"}]]
        lappend cmds $cmd
        if {!$within} { incr outside }
    }
    puts "\nsignoff's figures: [join $cmds {; }]"
    if {$outside} {
        puts "sensitivity: the root sum lies outside [expr {round($limit * 100)}] % of signoff's figure at $outside of [llength $rows] common modes"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sensitivity::main $argv} rc]} {
        puts stderr $rc
        exit 1
    }
    exit $rc
}
