# Bad input to the block reader and to bin/brs, refused by name.
source [file join [file dirname [info script]] common.tcl]

set run [tmpdir cli]

# The pair read with the sizes of tests/cases/cli/sizes.tcl, M1's field set to value.
proc pair_with {field value} {
    set s [dict get [brs::block::read_vars tests/cases/cli/sizes.tcl sizes] sizes]
    dict set s M1 $field $value
    brs::block::write_sizes $::run/sizes.tcl tests/cli.test $s {}
    brs::block::load blocks/pair $::run/sizes.tcl
}

# {0 M1's field} where the pair loads, else {1 message}.
proc load_with {field value} {
    if {[catch {pair_with $field $value} m]} { return [list 1 $m] }
    list 0 [dict get $m devices M1 $field]
}

# Runs bin/brs under env's arguments; returns {exit stdout stderr} and keeps its pid.
proc brs {envargs args} {
    set err [file join $::run stderr]
    set fh [open |[list env {*}$envargs [info nameofexecutable] bin/brs {*}$args 2> $err] r]
    set ::pid [pid $fh]
    set out [string trimright [read $fh] \n]
    set code 0
    if {[catch {close $fh} m opts]} {
        set e [dict get $opts -errorcode]
        if {[lindex $e 0] ne "CHILDSTATUS"} { error $m }
        set code [lindex $e 2]
    }
    return [list $code $out [string trim [readfile $err]]]
}

# The run folders the last bin/brs left.
proc left {} { glob -nocomplain -tails -directory build/runs *_$::pid }

# The first stderr line of a usage error and whether the usage follows it.
proc usage_of {args} {
    lassign [brs {} {*}$args] code out err
    set lines [split $err \n]
    list $code [lindex $lines 0] [string match "usage: brs *" [lindex $lines 1]]
}

set size {size nfet_01v8 --corner tt --temp 27 --gmid 20 --id 1e-6}
set refine {refine nfet_01v8 --corner tt --temp 27 --vgs 0.715 --vds 0.47}

# The block reader
test cli-1.1 {a model the kit does not have fails, naming the device and the field} -body {
    list [load_with model sky130_fd_pr__nokit] [lindex [load_with model nfet_01v8] 0] [lindex [load_with model {}] 0] \
        [load_with model sky130_fd_pr__pfet_01v8]
} -result {{1 {block pair: M1 model 'sky130_fd_pr__nokit' is not a transistor the tables hold (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8)}} 1 1 {0 sky130_fd_pr__pfet_01v8}}

test cli-1.2 {an L of 0.05 um fails, below the kit's 0.15} -body {
    load_with l 0.05
} -result {1 {block pair: M1 l 0.05 um is outside the kit's range for nfet_01v8 (0.15 to 20.2 um)}}

test cli-1.3 {L 0.15 loads and 0.145, the grid's next step down, fails} -body {
    list [load_with l 0.15] [lindex [load_with l 0.145] 0]
} -result {{0 0.15} 1}

test cli-1.4 {L 20.2 loads and 20.205 fails} -body {
    list [load_with l 20.2] [load_with l 20.205]
} -result {{0 20.2} {1 {block pair: M1 l 20.205 um is outside the kit's range for nfet_01v8 (0.15 to 20.2 um)}}}

test cli-1.5 {an L off the kit's 5 nm grid fails} -body {
    list [load_with l 0.1501] [lindex [load_with l 1.0003] 0] [load_with l 1.005]
} -result {{1 {block pair: M1 l 0.1501 um is off the kit's 5 nm grid}} 1 {0 1.005}}

test cli-1.6 {an L given in metres fails} -body {
    load_with l 1e-6
} -result {1 {block pair: M1 l 1e-6 um is outside the kit's range for nfet_01v8 (0.15 to 20.2 um)}}

test cli-1.7 {a finger of 1000 um fails} -body {
    load_with wf 1000
} -result {1 {block pair: M1 wf 1000 um is outside the width rows (0.5 to 50 um)}}

test cli-1.8 {fingers of 50 and 0.5 um load, 50.01 and 0.49 fail} -body {
    list [load_with wf 50] [lindex [load_with wf 50.01] 0] [load_with wf 0.5] [load_with wf 0.49]
} -result {{0 50} 1 {0 0.5} {1 {block pair: M1 wf 0.49 um is outside the width rows (0.5 to 50 um)}}}

test cli-1.9 {a garbled L fails as no number, in the block reader and in refine before its simulation} -body {
    list [load_with l 0.1S] [load_with l {}] [brs {} {*}$refine --L 0.1S --id 20e-6 --wf 7] [left]
} -result {{1 {block pair: M1 l '0.1S' is not a positive number}} {1 {block pair: M1 l '' is not a positive number}} {1 {} {brs: refine: L '0.1S' is not a positive number}} {}}

test cli-1.10 {a MIM of 22 um loads, where a transistor's L of 22 um fails} -body {
    set b [brs::block::load blocks/rr_opamp]
    list [dict get $b capacitors ncas_bypass l] [lindex [load_with l 22] 0]
} -result {22 1}

# The bins' least lmin and greatest lmax, in um, per device of the kit in use.
proc kit_bins {} {
    set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set text [readfile [file join $::env(PDK_ROOT) $kit libs.tech combined continuous models_fet.spice]]
    set out {}
    foreach dev $brs::charz::devices {
        if {![regexp -indices -line "^\\.subckt\\s+sky130_fd_pr__$dev\\s" $text at]} { error "no subcircuit sky130_fd_pr__$dev in the kit" }
        set at [lindex $at 0]
        set body [string range $text $at [string first .ends $text $at]]
        set lo {}; set hi {}
        foreach {- v} [regexp -all -inline {\mlmin = (\S+)} $body] { lappend lo $v }
        foreach {- v} [regexp -all -inline {\mlmax = (\S+)} $body] { lappend hi $v }
        if {$lo eq "" || $hi eq ""} { error "no bins in sky130_fd_pr__$dev" }
        dict set out $dev [list [format %g [expr {[tcl::mathfunc::min {*}$lo] * 1e6}]] [format %g [expr {[tcl::mathfunc::max {*}$hi] * 1e6}]]]
    }
    return $out
}

test cli-1.11 {the L range the reader holds is that of the kit's bins} -body {
    list [kit_bins] [expr {[kit_bins] eq $brs::kit::lengths}]
} -result {{nfet_01v8 {0.15 20.2} pfet_01v8 {0.15 20.2}} 1}

# The sizer's L
test cli-2.1 {size refuses an L off the grid, and takes L 0.15} -body {
    list [lindex [brs {} {*}$size --L 0.1501] 2] [lindex [brs {} {*}$size --L 1.0003] 2] \
        [lindex [brs {} size nfet_01v8 --corner tt --temp 27 --vgs 1.2 --vds 1.2 --L 0.15 --id 300e-6] 0]
} -result {{brs: size: L 0.1501 um is off the kit's 5 nm grid} {brs: size: L 1.0003 um is off the kit's 5 nm grid} 0}

test cli-2.2 {size refuses an L below the kit's range with the kit's limits} -body {
    brs {} {*}$size --L 0.145
} -result {1 {} {brs: size: L 0.145 um is outside the kit's range for nfet_01v8 (0.15 to 20.2 um)}}

test cli-2.3 {block reader, sizer and refine give the same fault} -body {
    set f [brs::kit::length_fault nfet_01v8 0.1501]
    list [string match "*M1 l 0.1501 um $f" [lindex [load_with l 0.1501] 1]] \
        [catch {brs::sizer::at_bias nfet_01v8 tt 27 0.1501 1e-6 1.2 1.2} m] $m \
        [lindex [brs {} {*}$refine --L 0.1501 --id 20e-6 --wf 7] 2]
} -result {1 1 {size: L 0.1501 um is off the kit's 5 nm grid} {brs: refine: L 0.1501 um is off the kit's 5 nm grid}}

# Numbers and run folders of refine and size --sim
test cli-3.1 {a negative or zero ID fails before any simulation} -body {
    set a [brs {} {*}$refine --L 1 --id -300e-6 --wf 7]
    lappend a [left]
    set b [brs {} {*}$refine --L 1 --id 0 --wf 7]
    list $a $b
} -result {{1 {} {brs: refine: ID '-300e-6' is not a positive number} {}} {1 {} {brs: refine: ID '0' is not a positive number}}}

test cli-3.2 {a finger width that is no number names its option} -body {
    brs {} {*}$refine --L 1 --id 20e-6 --wf abc
} -result {1 {} {brs: refine: Wf 'abc' is not a positive number}}

test cli-3.3 {a refine that fails after its simulation leaves no run folder} -body {
    lassign [brs {} {*}$refine --L 1 --id 20e-6 --wf 7 --vary nf] code out err
    list $code [string match "brs: refine: the current is * after 1 simulation*" $err] [left]
} -result {1 1 {}}

test cli-3.4 {a size --sim that fails at its simulation leaves no run folder} -body {
    lassign [brs [list PATH=$::run] {*}$size --L 1 --sim] code out err
    list $code [lindex [split $err \n] end] [left]
} -result {1 {brs: spice: ngspice is not on PATH} {}}

# Names the tables do not hold
test cli-4.1 {an unknown corner lists the corners} -body {
    list [brs {} size nfet_01v8 --corner xx --temp 27 --gmid 20 --L 1 --id 1e-6] [lindex [brs {} lookup nfet_01v8 xx 27 1 0 0.9 0.6] 2]
} -result {{1 {} {brs: table: unknown corner 'xx' (the tables hold tt, ss, ff, sf, fs)}} {brs: table: unknown corner 'xx' (the tables hold tt, ss, ff, sf, fs)}}

test cli-4.2 {a temperature off the grid lists the temperatures} -body {
    list [brs {} size nfet_01v8 --corner tt --temp 30 --gmid 20 --L 1 --id 1e-6] [lindex [brs {} lookup nfet_01v8 tt 30 1 0 0.9 0.6] 2]
} -result {{1 {} {brs: table: no table at 30 degC (the tables hold -40, 27, 125 degC)}} {brs: table: no table at 30 degC (the tables hold -40, 27, 125 degC)}}

test cli-4.3 {an unknown device lists the devices} -body {
    list [brs {} size nokit --corner tt --temp 27 --gmid 20 --L 1 --id 1e-6] [lindex [brs {} lookup nokit tt 27 1 0 0.9 0.6] 2]
} -result {{1 {} {brs: table: unknown device 'nokit' (the tables hold nfet_01v8, pfet_01v8)}} {brs: table: unknown device 'nokit' (the tables hold nfet_01v8, pfet_01v8)}}

test cli-4.4 {only a missing table of the grid points to make charz} -setup {
    set brs::table::root [tmpdir cli_notables]
    brs::table::forget
} -body {
    list [catch {brs::table::lookup nfet_01v8 tt 30 1 0 0.9 0.6} a] [string match "*make charz*" $a] \
        [catch {brs::table::lookup nfet_01v8 tt 27 1 0 0.9 0.6} b] [string match "*no table for nfet_01v8 at corner 'tt', 27 degC*(make charz)" $b]
} -cleanup {
    set brs::table::root {}
    brs::table::forget
} -result {1 0 1 1}

# Usage errors
test cli-5.1 {an unknown option} -body {
    usage_of {*}$size --L 1 --Id 2
} -result {2 {brs: unknown option '--Id'} 1}

test cli-5.2 {a missing option} -body {
    list [usage_of size nfet_01v8 --corner tt --temp 27 --gmid 20 --L 1] [usage_of {*}$refine --L 1 --id 20e-6]
} -result {{2 {brs: option --id is missing} 1} {2 {brs: option --wf is missing} 1}}

test cli-5.3 {an unknown command} -body {
    usage_of nosuch
} -result {2 {brs: unknown command 'nosuch'} 1}

test cli-5.4 {an option given twice} -body {
    list [usage_of {*}$size --L 1 --corner ff] [usage_of {*}$size --L 1 --sim --sim]
} -result {{2 {brs: option --corner is given twice} 1} {2 {brs: option --sim is given twice} 1}}

test cli-5.5 {an option without its value} -body {
    list [usage_of {*}$size --L] [usage_of size nfet_01v8 --corner --temp 27 --gmid 20 --L 1 --id 1e-6]
} -result {{2 {brs: option --L has no value} 1} {2 {brs: option --corner has no value} 1}}

test cli-5.6 {lookup's one option} -body {
    list [usage_of lookup nfet_01v8 tt 27 1 0 0.9 0.6 --Wf 2] [usage_of lookup nfet_01v8 tt 27 1 0 0.9]
} -result {{2 {brs: unknown option '--Wf'} 1} {2 {brs: lookup takes DEV CORNER TEMP L VSB VDS VGS before its option} 1}}

cleanupTests
