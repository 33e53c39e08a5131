# Block rr_opamp sized by the engine: the committed sizes and schematic are what the tools write now. About 10 s.
source [file join [file dirname [info script]] common.tcl]
source blocks/rr_opamp/size.tcl

set cases tests/cases/rr_opamp

# Instances a netlist may hold, with their node counts
set kit_devices {sky130_fd_pr__nfet_01v8 4 sky130_fd_pr__pfet_01v8 4 sky130_fd_pr__cap_mim_m3_1 2}

# The lines of a netlist that are not an instance of a kit device named in
# kit_devices, as "LINE: text". The file must hold one .subckt and its
# .ends; a line outside them other than a comment is listed too.
proc foreign {text} {
    set out {}; set in 0; set seen 0; set n 0
    foreach line [split $text \n] {
        incr n
        set w [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $w 0]]
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {$first eq ".subckt"} {
            if {$seen} { error "netlist: line $n opens a second .subckt" }
            set in 1; set seen 1
            continue
        }
        if {$first eq ".ends"} {
            if {!$in} { error "netlist: line $n closes no .subckt" }
            set in 0
            continue
        }
        set plain [lmap t $w {expr {[string first = $t] < 0 ? $t : [continue]}}]
        set model [lindex $plain end]
        if {!$in || [string index $first 0] ne "x" || ![dict exists $::kit_devices $model]
            || [llength $plain] != [dict get $::kit_devices $model] + 2} {
            lappend out "$n: [string trim $line]"
        }
    }
    if {!$seen} { error "netlist: no .subckt" }
    if {$in} { error "netlist: the .subckt has no .ends" }
    return $out
}

# Instances of each kit device in a netlist
proc census {text} {
    set out {}
    foreach line [split $text \n] {
        if {![string match -nocase x* $line]} continue
        set plain [lmap t [regexp -all -inline {\S+} $line] {expr {[string first = $t] < 0 ? $t : [continue]}}]
        dict incr out [lindex $plain end]
    }
    return $out
}

test rr_opamp-size-1.1 {blocks/rr_opamp/sizes.tcl is what blocks/rr_opamp/size.tcl writes now} -body {
    set out [file join [tmpdir rr_opamp_size] sizes.tcl]
    main $out
    expr {[readfile $out] eq [readfile blocks/rr_opamp/sizes.tcl]}
} -result 1

test rr_opamp-size-1.2 {blocks/rr_opamp/rr_opamp.spice is what brs schematic writes now, in a copy of the block folder} -body {
    set copy [file join [tmpdir rr_opamp_schematic] rr_opamp]
    file copy blocks/rr_opamp $copy
    file delete [file join $copy rr_opamp.spice]
    exec tclsh bin/brs schematic $copy
    expr {[readfile [file join $copy rr_opamp.spice]] eq [readfile blocks/rr_opamp/rr_opamp.spice]}
} -result 1

test rr_opamp-size-1.3 {the committed netlist holds only nfet_01v8, pfet_01v8 and cap_mim_m3_1 instances, one a finger} -body {
    set text [readfile blocks/rr_opamp/rr_opamp.spice]
    set blk [brs::block::load blocks/rr_opamp]
    set want {}
    dict for {dev d} [dict get $blk devices] { dict incr want [dict get $d model] [dict get $d nf] }
    dict for {cap c} [dict get $blk capacitors] { dict incr want [dict get $c model] }
    set got [census $text]
    puts "rr_opamp-size: [join [lmap {m k} $got {string cat "$k $m"}] {, }]"
    list [foreign $text] [expr {[lsort -stride 2 $got] eq [lsort -stride 2 $want]}]
} -result {{} 1}

test rr_opamp-size-1.4 {each ideal element letter in either case, another kit device, a short instance and a continued line are listed} -body {
    lmap l [foreign [readfile $cases/netlist_ideal.spice]] { lindex [split $l :] 0 }
} -result {6 7 8 9 10 11 12 13 14 15 16 17 18}

test rr_opamp-size-1.5 {an element after the .ends is listed} -body {
    foreign [readfile $cases/netlist_outside.spice]
} -result {{5: R1 a b 1k}}

test rr_opamp-size-1.6 {a netlist with no .ends, no .subckt or two of them, and a missing one, fail} -body {
    list [catch {foreign [readfile $cases/netlist_no_ends.spice]} a] [string match "*no .ends*" $a] \
         [catch {foreign [readfile $cases/netlist_no_subckt.spice]} b] [string match "*no .subckt*" $b] \
         [catch {foreign [readfile $cases/netlist_two.spice]} c] [string match "*second .subckt*" $c] \
         [catch {foreign [readfile $cases/missing.spice]}]
} -result {1 1 1 1 1 1 1}

cleanupTests
